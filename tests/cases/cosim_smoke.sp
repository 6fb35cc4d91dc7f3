OPAL calibration FSM in d_cosim with a fixed comparator pattern

* Run from the repository root after make cosim, because the library path is relative.
.model cal_fsm d_cosim simulation="build/cosim/opal_cal_cosim.so"
.model to_logic adc_bridge in_low=0.7 in_high=1.1 rise_delay=100p fall_delay=100p
.model to_volts dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

* STIMULUS
* The comparator pattern changes on falling clock edges and stands for sampled amplitudes
* (mV) of 60 52 45 41 40 43 47 44 39 33 28 25 27 31 36 42 on codes 0 to 15, so code 11 must win.
vclk clk 0 pulse(0 1.8 25n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 100n 0 101n 1.8)
ven en 0 pwl(0 0 200n 0 201n 1.8)
vcmp cmp 0 pwl(0 0 550n 0 551n 1.8 650n 1.8 651n 0 750n 0 751n 1.8 850n 1.8 851n 0
+ 1250n 0 1251n 1.8 1350n 1.8 1351n 0 1450n 0 1451n 1.8 1550n 1.8 1551n 0)

* FSM
* d_cosim takes each vector most significant bit first.
ain [cmp en rst_n clk] [cmp_d en_d rst_n_d clk_d] to_logic
acal [cmp_d en_d rst_n_d clk_d] [sense_d done_d strobe_d samp_b_d samp_a_d code3_d code2_d code1_d code0_d] cal_fsm
aout [sense_d done_d strobe_d samp_b_d samp_a_d code3_d code2_d code1_d code0_d]
+ [sense done strobe samp_b samp_a code3 code2 code1 code0] to_volts

.control
set num_threads=1
tran 1n 2.2u

meas tran en_rise when v(en)=0.9 rise=1
meas tran done_rise when v(done)=0.9 rise=1
meas tran bit3 find v(code3) at=2.15u
meas tran bit2 find v(code2) at=2.15u
meas tran bit1 find v(code1) at=2.15u
meas tran bit0 find v(code0) at=2.15u

let code = 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
let done_us = done_rise*1e6
let cal_us = (done_rise - en_rise)*1e6
echo "done_time_us = $&done_us"
echo "cal_time_us = $&cal_us"
echo "final_code = $&code"
.endc

.end
