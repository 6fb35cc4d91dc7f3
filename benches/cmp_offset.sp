OPAL comparator offset by bisection of the trip point

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
* The inputs are held on copies of the gain stage's sample capacitors, so the pair's kickback onto
* them counts in the offset. 0.35 V is their lowest common mode near the kept code with a -20 dBm
* tone (ss corners), which gives a larger offset than the 0.40 V of tt.
* source vdiff above the common mode, released 0.5 ns before the strobe
Vcm cm 0 0.35
Vdiff source cm dc 0
Vhold hold 0 pulse(1 0 1.5n 10p 10p 30n 60n)
Sa source inp hold 0 track
Sb cm inn hold 0 track
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e15
XCA0 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB0 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

* SEARCH STATE
* The search vectors live in the const plot, which every transient's plot can see.
setplot const
let low = 0
let high = 0
let middle = 0
let decision = 0
let q_low = 0
let q_high = 0
let halvings = 0
let held = 0
let driven_offset_mv = 0
let offset_mv = 0

* TWO SEARCHES
* The first keeps the source on the capacitors through the decision, which gives the
* comparator's own offset. The second releases them before the strobe, as the detector does,
* and is the figure that the row judges.
while held < 2
  if held = 0
    alter @vhold[pulse] = [ 1 1 1.5n 10p 10p 30n 60n ]
  else
    alter @vhold[pulse] = [ 1 0 1.5n 10p 10p 30n 60n ]
  end

  * BRACKET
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
  let low = -10m
  let high = 10m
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
  if held = 0
    let driven_offset_mv = 1e3 * (low + high) / 2
  else
    let offset_mv = 1e3 * (low + high) / 2
  end
  let held = held + 1
end

setplot const
print driven_offset_mv offset_mv
.endc

.end
