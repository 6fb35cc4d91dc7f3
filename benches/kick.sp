OPAL stability after a current kick into the gate node

.include $ROOT/spice/opal_top.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* SOURCE
* 50 ohm
Vsrc src 0 0
Rs src rfin 50

* DEVICE UNDER TEST
XTOP vdd 0 rfin iref outp outn code0 code1 code2 code3 sampa sampb strb cmp sense opal_top

* LOADS
Cloadp outp 0 300f
Cloadn outn 0 300f
Vload vload 0 {vdd}
XLOAD cmp 0 0 vload vload cmpload sky130_fd_sc_hd__buf_4

* LOGIC INPUTS
* Code 7, with the sampling switches open, the comparator in reset and SENSE low. These are the
* levels that the logic holds after calibration, when the LNA is in use.
Vhigh high 0 {vdd}
Vlow low 0 0
Rcode0 high code0 100
Rcode1 high code1 100
Rcode2 high code2 100
Rcode3 low code3 100
Rsampa low sampa 100
Rsampb low sampb 100
Rstrb low strb 100
Rsense low sense 100

* KICK
* 1 mA for 50 ps puts 50 fC on the gate node at 5 ns
Ikick 0 xtop.g pulse(0 1m 5n 10p 10p 40p 1)

.save v(vdd) v(outp) v(outn)

.control
set num_threads=1
echo "temperature $temp C"

* OPERATING POINT
op
let outp_op = v(outp)
let outn_op = v(outn)
print v(vdd) outp_op outn_op
if outp_op < 0.6 or outp_op > v(vdd) - 0.2 or outn_op < 0.6 or outn_op > v(vdd) - 0.2
  echo "error: output operating point out of range"
  quit 1
end

* TRANSIENT
* The transient must start from the operating point above. A fallback to a transient
* operating point would start it elsewhere, so the run stops on any offset.
tran 2p 35n 0 5p
if time[length(time) - 1] < 35n - 1p
  echo "error: transient stopped early"
  quit 1
end
let start_offset = abs(v(outp)[0] - op1.outp_op) + abs(v(outn)[0] - op1.outn_op)
if start_offset > 1m
  echo "error: transient does not start from the operating point"
  quit 1
end

* RINGING
let diff = v(outp) - v(outn)
meas tran mean_late avg diff from=25n to=35n
let swing = abs(diff - mean_late)
meas tran peak_early max swing from=5n to=10n
meas tran peak_late max swing from=25n to=35n
if peak_early < 1m
  echo "error: kick did not reach the output"
  quit 1
end
let ring_db = 20*log10(peak_late/peak_early)
print ring_db
.endc

.end
