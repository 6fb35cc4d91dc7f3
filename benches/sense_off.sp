OPAL sensing chain supply current after calibration

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS AND INPUT
* VBD and OUTN at their tt operating points in opal_top. VBD stays within 0.12 V of this
* at every corner, and it sets only the current with SENSE high.
Vbd vbd 0 1.45
Vin in 0 1.33

* LOGIC INPUTS
* Idle after done: SENSE low, both sample switches open and the strobe low, which holds
* the comparator's clock high and the comparator in reset.
.param sense_on=0
Vsense sensedrive 0 {sense_on * vdd}
Rsense sensedrive sense 100
Vhigh high 0 {vdd}
Vlow low 0 0
Rsampa low swa 100
Rsampb low swb 100
Rclock high ck 100

* DEVICES UNDER TEST
XDET vdd 0 in vbd sense drain opal_det
XGAIN vdd 0 drain swa swb va vb opal_gain
XCMP vdd 0 va vb ck q opal_cmp

* LOAD
Vload vload 0 {vdd}
XLOAD q 0 0 vload vload qload sky130_fd_sc_hd__buf_4

* The transient starts with Q low. The operating point alone leaves the comparator's output
* latch balanced at mid-supply, with a crowbar current that a latch holding a decision never carries.
.ic v(q)=0

.save v(vdd) i(vdd) v(drain) v(va) v(vb)

.control
set num_threads=1
echo "temperature $temp C"

* SENSE LOW
op
print v(vdd)
tran 1n 2u 0 10n
if time[length(time) - 1] < 2u - 1p
  echo "error: transient stopped early"
  quit 1
end
meas tran off_avg avg i(vdd) from=1u to=2u
let off_ua = -1e6 * off_avg
print off_ua

* SENSE HIGH
alterparam sense_on=1
reset
op
tran 1n 2u 0 10n
if time[length(time) - 1] < 2u - 1p
  echo "error: transient stopped early"
  quit 1
end
meas tran on_avg avg i(vdd) from=1u to=2u
let on_ua = -1e6 * on_avg
if on_ua < 100
  echo "error: SENSE does not turn the chain on"
  quit 1
end
print on_ua
.endc

.end
