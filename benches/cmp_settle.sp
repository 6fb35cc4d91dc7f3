OPAL comparator preamplifier settling, decision time and supply current

* SUPPLIES
* Each comparator has its own supply and SENSE source, so that its current can be read alone.
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}
Vsensel sensel 0 pwl(0 {vdd} 430n {vdd} 430.1n 0 740n 0 740.1n {vdd})
Vsenseh senseh 0 pwl(0 {vdd} 430n {vdd} 430.1n 0 740n 0 740.1n {vdd})

* INPUT DIFFERENCE
* -1 mV, then +1 mV and -1 mV for the two timed decisions, a 10 mV step at 360 ns, and
* +10 mV to be held while SENSE rises
Vdiff diff 0 pwl(0 -1m 60n -1m 60.1n 1m 190n 1m 190.1n -1m 306n -1m 306.1n -5m 360n -5m 360.1n 5m
+ 430n 5m 430.1n 0 700n 0 700.1n 10m)

* INPUTS
* Both comparators see the samples on copies of the 7.3 pF capacitors, at the two ends of their
* common-mode range. The sources track until 720 ns and are then released.
Vcml cml 0 0.30
Vcmh cmh 0 0.70
Esourcel sourcel cml diff 0 1
Esourceh sourceh cmh diff 0 1
Vhold hold 0 pwl(0 1 720n 1 720.01n 0)
Sal sourcel inpl hold 0 track
Sbl cml innl hold 0 track
Sah sourceh inph hold 0 track
Sbh cmh innh hold 0 track
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e15
XCAL0 inpl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAL1 inpl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAL2 inpl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAL3 inpl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBL0 innl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBL1 innl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBL2 innl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBL3 innl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAH0 inph 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAH1 inph 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAH2 inph 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAH3 inph 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBH0 innh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBH1 innh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBH2 innh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBH3 innh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CLOCK
* The first strobe sets the output latch, the next two are timed. The last one is taken with
* SENSE low, to read the idle current with the clock low.
Vclk clk 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 45n 0 45.05n {vdd}
+ 150n {vdd} 150.05n 0 175n 0 175.05n {vdd}
+ 280n {vdd} 280.05n 0 305n 0 305.05n {vdd}
+ 500n {vdd} 500.05n 0 700n 0 700.05n {vdd})

* DEVICES UNDER TEST
XLOW vddl 0 inpl innl clk sensel ql opal_cmp
XHIGH vddh 0 inph innh clk senseh qh opal_cmp
Vload vload 0 {vdd}
XLOADL ql 0 0 vload vload qloadl sky130_fd_sc_hd__buf_4
XLOADH qh 0 0 vload vload qloadh sky130_fd_sc_hd__buf_4

.save v(vddl) v(clk) v(ql) v(qh) i(vddl) i(vddh) i(vsensel) i(vsenseh)
.save v(xlow.ap) v(xlow.an) v(xhigh.ap) v(xhigh.an)

.control
set num_threads=1
echo "temperature $temp C"
op
print v(vddl)
tran 20p 1300n 0 100p
if time[length(time) - 1] < 1300n - 1p
  echo "error: transient stopped early"
  quit 1
end
let supply = v(vddl)[0]
let q_high = 0.9 * supply
let q_low = 0.1 * supply
let clk_half = 0.5 * supply

* DECISION
* CLK falling to Q within 10 % of its rail, rising at the second strobe and falling at the third
meas tran rise_low trig v(clk) val=$&clk_half fall=2 targ v(ql) val=$&q_high rise=1
meas tran rise_high trig v(clk) val=$&clk_half fall=2 targ v(qh) val=$&q_high rise=1
meas tran fall_low trig v(clk) val=$&clk_half fall=3 targ v(ql) val=$&q_low fall=1
meas tran fall_high trig v(clk) val=$&clk_half fall=3 targ v(qh) val=$&q_low fall=1
let decide_ns = 1e9 * rise_low
if rise_high > rise_low
  let decide_ns = 1e9 * rise_high
end
if 1e9 * fall_low > decide_ns
  let decide_ns = 1e9 * fall_low
end
if 1e9 * fall_high > decide_ns
  let decide_ns = 1e9 * fall_high
end

* SUPPLY CURRENT
* The reference runs from SENSE, so SENSE's current is counted with VDD's.
let draw_low = -(i(vddl) + i(vsensel))
let draw_high = -(i(vddh) + i(vsenseh))
meas tran on_low avg draw_low from=240n to=270n
meas tran on_high avg draw_high from=240n to=270n
meas tran off_clk_high_low avg draw_low from=470n to=495n
meas tran off_clk_high_high avg draw_high from=470n to=495n
meas tran off_clk_low_low avg draw_low from=650n to=695n
meas tran off_clk_low_high avg draw_high from=650n to=695n
let on_ua = 1e6 * on_low
if on_high > on_low
  let on_ua = 1e6 * on_high
end
* Leakage may flow either way once SENSE is low, so the larger magnitude is kept.
let off_clk_high_ua = 1e6 * abs(off_clk_high_low)
if abs(off_clk_high_high) > abs(off_clk_high_low)
  let off_clk_high_ua = 1e6 * abs(off_clk_high_high)
end
let off_clk_low_ua = 1e6 * abs(off_clk_low_low)
if abs(off_clk_low_high) > abs(off_clk_low_low)
  let off_clk_low_ua = 1e6 * abs(off_clk_low_high)
end
let off_ua = off_clk_high_ua
if off_clk_low_ua > off_ua
  let off_ua = off_clk_low_ua
end

* STEP RESPONSE
let out_low = v(xlow.ap) - v(xlow.an)
let out_high = v(xhigh.ap) - v(xhigh.an)
meas tran before_low find out_low at=359n
meas tran before_high find out_high at=359n
meas tran after_low find out_low at=429n
meas tran after_high find out_high at=429n
meas tran peak_low max out_low from=360n to=429n
meas tran peak_high max out_high from=360n to=429n
let step_low = after_low - before_low
let step_high = after_high - before_high
if step_low < 10m or step_high < 10m
  echo "error: the preamplifier does not respond to its input"
  quit 1
end
let overshoot_low = 100 * (peak_low - after_low) / step_low
let overshoot_high = 100 * (peak_high - after_high) / step_high
* a response without overshoot reads a few ppm below zero, which is taken as zero
let overshoot_pct = 0
if overshoot_low > overshoot_pct
  let overshoot_pct = overshoot_low
end
if overshoot_high > overshoot_pct
  let overshoot_pct = overshoot_high
end

* SETTLING AFTER SENSE RISES
* the last time each output difference is more than 0.5 mV from the level that it ends at
meas tran final_low find out_low at=1299n
meas tran final_high find out_high at=1299n
let step_last = 360n
let sense_last = 740n
let k = 0
let points = length(time)
while k < points
  let now = time[k]
  if now > 360n and now < 429n
    if abs(out_low[k] - after_low) > 0.5m or abs(out_high[k] - after_high) > 0.5m
      let step_last = now
    end
  end
  if now > 740n
    if abs(out_low[k] - final_low) > 0.5m or abs(out_high[k] - final_high) > 0.5m
      let sense_last = now
    end
  end
  let k = k + 1
end
let step_settle_ns = 1e9 * (step_last - 360n)
let settle_ns = 1e9 * (sense_last - 740n)
print decide_ns on_ua off_clk_high_ua off_clk_low_ua off_ua final_low final_high overshoot_pct step_settle_ns settle_ns
.endc

.end
