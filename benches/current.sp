* current  Active and sleep supply current of the macro

.include $ROOT/spice/impetus_lo.spice
.include $ROOT/build/logic/lo_cal_cells.spice

.param sleep  = 0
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
.option method=trap

.control
* ------------------------------------------------------------------------------
* Sleep: en low, iref off, ref_clk running
* ------------------------------------------------------------------------------
alterparam sleep = 1
reset

* The kit's svaricap well diode returns NaN at 55 C and above unless its
* junction potential is held constant (tlevc=1). A reset drops this, so it
* is set again before each run.
altermod xdut.xvar.xc3:dsubw tlevc=1
altermod xdut.xvar.xc4:dsubw tlevc=1

tran 20p 300n 0 50p
meas tran sleep_vdd  avg i(vsup)  from=200n to=300n
meas tran sleep_vddd avg i(vsupd) from=200n to=300n
let sleep_ua = -(sleep_vdd + sleep_vddd)*1e6
echo "sleep_ua = $&sleep_ua"

* ------------------------------------------------------------------------------
* Active: enabled, oscillating and counting
* ------------------------------------------------------------------------------
* The active row is judged at 27 C alone, and this part costs most of the
* run with the logic as kit cells, so it is left out of the hot runs. An
* instance reports its temperature only after an analysis.
let case_temp = @rlf[temp]
if case_temp < 50
  alterparam sleep = 0
  reset
  altermod xdut.xvar.xc3:dsubw tlevc=1
  altermod xdut.xvar.xc4:dsubw tlevc=1

  * trap at a sixtieth of the code-0 period (about 6.2 GHz)
  tran 2.7p 120n 0 2.7p
  meas tran active_vdd  avg i(vsup)  from=70n to=120n
  meas tran active_vddd avg i(vsupd) from=70n to=120n
  let active_ma = -(active_vdd + active_vddd)*1e3
  echo "active_ma = $&active_ma"
end
.endc
.end
