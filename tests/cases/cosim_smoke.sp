* cosim_smoke.sp  lo_cal in d_cosim on ideal clocks

* ==============================================================================
* Sources
* ==============================================================================

.param vddd = 1.2
.param tref = 20n
.param tdiv = {8 / 5.3g}
.param t_en = 20n

vref  ref_clk 0 pulse(0 {vddd} 5n 50p 50p {tref/2 - 50p} {tref})
vdiv  div_clk 0 pulse(0 {vddd} 0  50p 50p {tdiv/2 - 50p} {tdiv})

* en starts at mid-rail so that Icarus sees it fall from unknown to 0. An
* input that starts low gives no edge, and the asynchronous clears never run.
ven   en 0 pwl(0 {vddd/2} 1n {vddd/2} 1.05n 0 {t_en} 0 {t_en + 50p} {vddd})

* ==============================================================================
* Bridges and logic
* ==============================================================================

* Clocks use one threshold. With a band between in_low and in_high the bridge
* passes through unknown, and Icarus takes 0-x-1 as two rising edges.
.model clock_in   adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model level_in   adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p
.model level_out  dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                 input_load=1f t_rise=20p t_fall=20p
.model lo_cal_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/lo_cal.vvp"]

aclk  [ref_clk div_clk] [ref_d div_d] clock_in
aen   [en] [en_d] level_in

acal  [ref_d en_d div_d]
+     [code3_d code2_d code1_d code0_d hold_d done_d
+      cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d] lo_cal_cosim

aout  [code3_d code2_d code1_d code0_d hold_d done_d
+      cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d]
+     [code3 code2 code1 code0 hold done
+      cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0] level_out

.save v(done) v(hold) v(code3) v(code2) v(code1) v(code0)
+     v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)

* ==============================================================================
* Run and figures
* ==============================================================================

.control
tran 0.5n 1.6u
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 20n) * 1e6
let last = length(time) - 1
let final_code = 0
foreach node code3 code2 code1 code0
  let final_code = 2 * final_code + (v($node)[last] gt 0.6)
end
let final_count = 0
foreach node cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
  let final_count = 2 * final_count + (v($node)[last] gt 0.6)
end
echo "done_us = $&done_us"
echo "final_code = $&final_code"
echo "final_count = $&final_count"
.endc

.end
