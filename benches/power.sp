OPAL supply power with the comparator clocked

.include $ROOT/spice/opal_top.spice

* SUPPLY AND REFERENCE
* Iref is fed from Vdd, so the reference current counts in the total
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* SOURCE
* 50 ohm, no tone
Vsrc src 0 0
Rs src rfin 50

* DEVICE UNDER TEST
XTOP vdd 0 rfin iref outp outn code0 code1 code2 code3 sampa sampb strb cmp sense opal_top

* LOADS
* The buffer on CMP has its own supply, so its switching stays out of the total.
Cloadp outp 0 300f
Cloadn outn 0 300f
Vload vload 0 {vdd}
XLOAD cmp 0 0 vload vload cmpload sky130_fd_sc_hd__buf_4

* CODE
* code 7
Vhigh high 0 {vdd}
Vlow low 0 0
Rcode0 high code0 100
Rcode1 high code1 100
Rcode2 high code2 100
Rcode3 low code3 100

* CLOCKING
* 20 MHz strobe, high in the second half of every clock. SAMPA is high in even
* clocks and SAMPB in odd clocks, with 1 ns between them.
Vstrb strbdrive 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Vsampa sampadrive 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 48.6n 100n)
Vsampb sampbdrive 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.6n 100n)
Rstrb strbdrive strb 100
Rsampa sampadrive sampa 100
Rsampb sampbdrive sampb 100

* SENSE
* high, because the strobe above only runs during calibration, while the sensing chain is on
Rsense high sense 100

.save v(vdd) i(vdd) v(outp) v(outn) v(cmp)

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
* from the operating point above, as in the kick bench
tran 20p 600n 0 100p
if time[length(time) - 1] < 600n - 1p
  echo "error: transient stopped early"
  quit 1
end
let start_offset = abs(v(outp)[0] - op1.outp_op) + abs(v(outn)[0] - op1.outn_op)
if start_offset > 1m
  echo "error: transient does not start from the operating point"
  quit 1
end

* POWER
* eight whole clocks after start-up
let supply_power = -v(vdd) * i(vdd)
meas tran power_avg avg supply_power from=200n to=600n
let total_mw = 1e3 * power_avg
print total_mw
.endc

.end
