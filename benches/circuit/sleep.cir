* ------------------------------------------------------------------------------
* sleep.cir  Whole macro asleep with the logic as kit cells
* ------------------------------------------------------------------------------

* Included by the current bench after the corner header, the cell netlists,
* the kit's standard cells, impetus_lo.spice and lo_cal_cells.spice.

.param sleep  = 1
.param t_en   = 10n
.param t_kick = 11n

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vsup   vdd  0 {vdd}
vsupd  vddd 0 {vddd}

* ref_clk at 50 MHz from a 50 ohm driver with 100 ps edges
vref   ref_s 0 pulse(0 {vddd} 3n 100p 100p 9.9n 20n)
rref   ref_s ref_clk 50
cref   ref_clk 0 5f

* en rises at t_en when active and stays low in sleep
ven    en_s 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vddd*(1 - sleep)})
ren    en_s en 100
cen    en 0 5f

* iref is settled from the start when active and off in sleep
iiref  0 iref_s {50u*(1 - sleep)}
riref  iref_s 0 1meg
rirefs iref_s iref 100

* loop-filter stand-in at mid-supply
vlf    lf_s 0 {vdd/2}
rlf    lf_s vtune 10k
clf    vtune 0 10p

* 1 mV differential kick after enable: 0.9 fC into the tank
ikick  xdut.tank_n xdut.tank_p pulse(0 {18u*(1 - sleep)} {t_kick} 10p 10p 40p 1)

* ------------------------------------------------------------------------------
* Macro, loads and calibration logic
* ------------------------------------------------------------------------------
xdut   vdd vddd 0 en iref vtune hold code3 code2 code1 code0 lo_p lo_n div8
+      impetus_lo
clop   lo_p 0 40f
clon   lo_n 0 40f
cdiv8  div8 0 10f

xcal   ref_clk en div8 code3 code2 code1 code0 hold done
+      count8 count7 count6 count5 count4 count3 count2 count1 count0
+      vddd 0 lo_cal_cells

.save i(vsup) i(vsupd) v(xdut.tank_p) v(xdut.tank_n)
