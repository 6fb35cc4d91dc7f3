OPAL detector gain stage step response and recovery from a strobe

* SUPPLY
Vdd vdd 0 {vdd}

* INPUT
* The follower's cascode sinks its current from DRAIN, so a current step stands in for a tone
* step. 1.5 uA is the follower at rest and 6 uA a -10 dBm tone near the notch.
Idrain drain 0 pwl(0 1.5u 20n 1.5u 21n 6u 80n 6u 81n 1.5u)

* SAMPLE AND STROBE CONTROLS
* A tracks until 140 ns and holds through a strobe from 165 to 190 ns, then tracks again as
* the strobe ends. B tracks for the first 10 ns and then holds.
Vsa sadrive 0 pwl(0 {vdd} 140n {vdd} 140.2n 0 190n 0 190.2n {vdd})
Rsa sadrive sa 100
Vsb sbdrive 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Rsb sbdrive sb 100
Vclk clk 0 pwl(0 {vdd} 165n {vdd} 165.2n 0 190n 0 190.2n {vdd})

* DEVICE UNDER TEST
XGAIN vdd 0 drain sa sb va vb opal_gain

* LOAD
XCMP vdd 0 va vb clk q opal_cmp
Vload vload 0 {vdd}
XLOAD q 0 0 vload vload qload sky130_fd_sc_hd__buf_4

.save v(vdd) v(va) v(vb)

.control
set num_threads=1
echo "temperature $temp C"
op
print v(vdd)
tran 50p 260n 0 50p
if time[length(time) - 1] < 260n - 1p
  echo "error: transient stopped early"
  quit 1
end

* LEVELS
meas tran low_before find v(va) at=19n
meas tran high_final find v(va) at=79n
meas tran low_final find v(va) at=139n
meas tran recovered find v(va) at=259n
meas tran rise_peak max v(va) from=20n to=80n
meas tran fall_trough min v(va) from=80n to=140n
let step_v = high_final - low_before
if step_v < 0.1
  echo "error: the stage does not respond to its input"
  quit 1
end
let rise_overshoot = 100 * (rise_peak - high_final) / step_v
let fall_overshoot = 100 * (low_final - fall_trough) / step_v
let overshoot_pct = rise_overshoot
if fall_overshoot > overshoot_pct
  let overshoot_pct = fall_overshoot
end

* SETTLING
* the last time each window is more than 0.5 mV from the level that it ends at
let rise_last = 20n
let fall_last = 80n
let strobe_last = 190n
let k = 0
let points = length(time)
while k < points
  let now = time[k]
  let level = v(va)[k]
  if now > 20n and now < 80n
    if abs(level - high_final) > 0.5m
      let rise_last = now
    end
  end
  if now > 80n and now < 140n
    if abs(level - low_final) > 0.5m
      let fall_last = now
    end
  end
  if now > 190n and now < 260n
    if abs(level - recovered) > 0.5m
      let strobe_last = now
    end
  end
  let k = k + 1
end
let rise_settle_ns = 1e9 * (rise_last - 20n)
let fall_settle_ns = 1e9 * (fall_last - 80n)
let strobe_settle_ns = 1e9 * (strobe_last - 190n)
let settle_ns = rise_settle_ns
if fall_settle_ns > settle_ns
  let settle_ns = fall_settle_ns
end
if strobe_settle_ns > settle_ns
  let settle_ns = strobe_settle_ns
end
print step_v rise_overshoot fall_overshoot overshoot_pct rise_settle_ns fall_settle_ns strobe_settle_ns settle_ns
.endc

.end
