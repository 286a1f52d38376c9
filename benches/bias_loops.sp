* bias_loops.sp  Loop gain of the core's two bias loops
* ------------------------------------------------------------------------------
* bias_loops.sp  Loop gain of the core's two bias loops
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tank at code 8 with every load
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias filtered iref en enb 0 vdd 0 tail_filter

xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias ngate iref gbias gset en vdd 0 vco_core
xbank  tank_p tank_n 0 0 0 vdd vdd vdd vdd 0 0 cap_bank
xvar   tank_p tank_n vctrl 0 en vdd 0 varactor
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop   lo_p 0 40f
clon   lo_n 0 40f
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k
vtune  vt 0 {vdd/2}
rtune  vt vctrl 1k

* For the step of the reference diode only: a damper that keeps the tank from
* starting (open in the AC runs) and a 10 uA step into nbias.
rdamp  tank_p tank_n 1e12
istep  0 nbias dc 0 pulse(0 10u 5n 10p 10p 100n 200n)

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
* Each loop is opened where it leaves a cell, gbias to gset (tank common
* mode) and the filter's output to the tail gate ngate (tail current, tank
* common mode, replica pair and the reference diode, through the filter). A
* voltage and a current source at each break give the loop gain by the
* general feedback theorem in two AC runs.
vcm    gbias gset  dc 0 ac 0
icm    0     gbias dc 0 ac 0
vtl    filtered ngate dc 0 ac 0
itl    0     filtered dc 0 ac 0

.control
altermod xvar.xc3:dsubw tlevc=1
altermod xvar.xc4:dsubw tlevc=1
op

* common-mode loop
alter vcm acmag=1
ac dec 20 1e3 20e9
let tv = -v(gbias)/v(gset)
alter vcm acmag=0
alter icm acmag=1
ac dec 20 1e3 20e9
let ti = (1 - i(vcm))/i(vcm)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac cm_gain_db find gain_db at=1e3
meas ac cm_unity_hz when gain_db=0 fall=1
meas ac cm_phase find phase at=cm_unity_hz
let cm_pm_deg = 180 + cm_phase
echo "cm_gain_db = $&cm_gain_db"
let cm_unity_mhz = cm_unity_hz/1e6
echo "cm_unity_mhz = $&cm_unity_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter icm acmag=0

* tail loop through the filter
alter vtl acmag=1
ac dec 20 1e3 20e9
let tv = -v(filtered)/v(ngate)
alter vtl acmag=0
alter itl acmag=1
ac dec 20 1e3 20e9
let ti = (1 - i(vtl))/i(vtl)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gain_db = db(loop)
meas ac filter_gain_db find gain_db at=1e3
meas ac filter_peak_db max gain_db
echo "filter_gain_db = $&filter_gain_db"
echo "filter_peak_db = $&filter_peak_db"
alter itl acmag=0

* reference diode: XM10's gate and the replica's drain meet on nbias inside
* vco_core, so its loop cannot be opened from outside. Its phase margin is
* taken from the overshoot of nbias after a current step, as for two poles
* (zeta from the overshoot). Without overshoot zeta is 1 or more and the
* margin at least 76.3 degrees, which is printed.
alter rdamp 10
tran 2p 40n 0 2p
meas tran nbias_before avg v(nbias) from=3n to=5n
meas tran nbias_after avg v(nbias) from=30n to=40n
meas tran nbias_peak max v(nbias) from=5n to=30n
let rise = nbias_after - nbias_before
let over = (nbias_peak - nbias_after)/rise
let clipped = over*(over gt 1e-4) + 1e-4*(over le 1e-4)
let zeta = -ln(clipped)/sqrt(pi^2 + ln(clipped)^2)
let zeta = zeta*(over gt 1e-4) + (over le 1e-4)
let diode_pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let diode_overshoot_pct = (nbias_peak - nbias_after)/rise*100
let diode_step_mv = rise*1000
echo "diode_step_mv = $&diode_step_mv"
echo "diode_overshoot_pct = $&diode_overshoot_pct"
echo "diode_pm_deg = $&diode_pm_deg"
.endc
.end
