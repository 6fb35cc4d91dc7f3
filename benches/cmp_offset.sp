OPAL comparator offset by bisection of the trip point

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
* The common mode is that of the sample capacitors at tt. INP sits vdiff above INN.
Vcm inn 0 0.8
Vdiff inp inn dc 0

* CLOCK
* reset until 2 ns, then 20 ns of evaluation, within the 25 ns that the strobe gives
Vclk clk 0 pulse({vdd} 0 2n 50p 50p 30n 60n)

* DEVICE UNDER TEST
XCMP vdd 0 inp inn clk q opal_cmp
Vload vload 0 {vdd}
XLOAD q 0 0 vload vload qload sky130_fd_sc_hd__buf_4

.save v(vdd) v(q)

.control
set num_threads=1
echo "temperature $temp C"
op
print v(vdd)

* BRACKET
* The search vectors live in the const plot, which every transient's plot can see.
setplot const
let middle = 0
let decision = 0
let q_low = 0
let q_high = 0
let halvings = 0
let low = -10m
let high = 10m
alter vdiff dc = -10m
tran 20p 22n
let q_low = v(q)[length(v(q)) - 1]
alter vdiff dc = 10m
tran 20p 22n
let q_high = v(q)[length(v(q)) - 1]
if q_low > 0.9 or q_high < 0.9
  echo "error: the comparator does not trip inside 10 mV"
  quit 1
end

* BISECTION
* 14 halvings of 20 mV leave a 1.2 uV step
let halvings = 0
while halvings < 14
  let middle = (low + high) / 2
  alter vdiff dc = middle
  tran 20p 22n
  let decision = v(q)[length(v(q)) - 1]
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let halvings = halvings + 1
end
setplot const
let offset_mv = 1e3 * (low + high) / 2
print offset_mv
.endc

.end
