* ------------------------------------------------------------------------------
* wake.cir  Whole macro waking with lo_cal in d_cosim
* ------------------------------------------------------------------------------

* Included by the whole, calibration and current benches after the corner
* header and the cell netlists. Parameters t_en, t_kick, t_sleep and t_back
* are set by the including deck. en falls at t_sleep and rises again at
* t_back, with a second kick.

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vsup   vdd  0 {vdd}
vsupd  vddd 0 {vddd}

* ref_clk from a 50 ohm driver with 100 ps edges
vref   ref_s 0 pulse(0 {vddd} 3n 100p 100p 9.9n 20n)
rref   ref_s ref_clk 50
cref   ref_clk 0 5f

ven    en_s 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vddd} {t_sleep} {vddd}
+      {t_sleep + 100p} 0 {t_back} 0 {t_back + 100p} {vddd})
ren    en_s en 100
cen    en 0 5f

* The logic's copy of en starts at mid-rail, so that the RTL sees a falling
* edge and clears, while the analog blocks find their sleep operating point
* with en at 0. After 1.1 ns the two are the same.
ven_rtl en_rtl 0 pwl(0 {vddd/2} 1n {vddd/2} 1.1n 0 {t_en} 0 {t_en + 100p} {vddd}
+      {t_sleep} {vddd} {t_sleep + 100p} 0 {t_back} 0 {t_back + 100p} {vddd})

* iref settles before en, as the port table requires. The whole bench adds
* the capacitance of the source's drain and its line on the pin (wake.py).
iiref  0 iref_s pwl(0 0 {t_en - 10n} 0 {t_en - 9n} 50u)
riref  iref_s 0 1meg
rirefs iref_s iref 100

* loop-filter stand-in at mid-supply
vlf    lf_s 0 {vdd/2}
rlf    lf_s vtune 10k
clf    vtune 0 10p

* 1 mV differential kick at enable: 0.9 fC into the tank
ikick  xdut.tank_n xdut.tank_p pulse(0 18u {t_kick} 10p 10p 40p 1)
ikick2 xdut.tank_n xdut.tank_p pulse(0 18u {t_back} 10p 10p 40p 1)

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xdut   vdd vddd 0 en iref vtune hold code3 code2 code1 code0 lo_p lo_n div8
+      impetus_lo
clop   lo_p 0 40f
clon   lo_n 0 40f
cdiv8  div8 0 10f

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------
* One threshold on clocks: a band through unknown gives Icarus two edges
.model clock_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model level_in  adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p
.model level_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                input_load=1f t_rise=30p t_fall=30p

aclk   [ref_clk div8] [ref_d div_d] clock_in
aen    [en_rtl] [en_d] level_in
acal   [ref_d en_d div_d]
+      [code3_d code2_d code1_d code0_d hold_d done_d
+       cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d] lo_cal_cosim
aout   [code3_d code2_d code1_d code0_d hold_d done_d
+       cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d]
+      [code3 code2 code1 code0 hold done
+       cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0] level_out
