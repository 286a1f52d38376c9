* varactor_cv.sp  Varactor differential C-V at 5.3 GHz
* ------------------------------------------------------------------------------
* varactor_cv.sp  Varactor differential C-V at 5.3 GHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Core at its bias point
* ------------------------------------------------------------------------------
* The core sets the tank common mode that the varactor sees in the macro.
vdd    vdd  0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter
rbuf   ib_buf 0 10k
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k
xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core

* ------------------------------------------------------------------------------
* Varactor alone
* ------------------------------------------------------------------------------
xvar   var_p var_n vctrl 0 en vdd 0 varactor
vvarp  var_p 0 dc 1.0 ac 0.5
vvarn  var_n 0 dc 1.0 ac 0.5 180
vtune  vt 0 0.6
rtune  vt vctrl 1k

.save v(tank_p) v(tank_n) i(vvarp) i(vvarn)

.csparam vsupply = {vdd}

.control
* The kit's svaricap well diode returns NaN at 55 C and above unless its
* junction potential is held constant (tlevc=1).
altermod xvar.xc3:dsubw tlevc=1
altermod xvar.xc4:dsubw tlevc=1
let vdd = vsupply
let freq = 5.3e9

* tank common mode
op
let cm_now = v(tank_p)
setplot const
let tank_cm = op1.cm_now
destroy op1
alter vvarp dc = tank_cm
alter vvarn dc = tank_cm

* ------------------------------------------------------------------------------
* Sweep of the tuning voltage
* ------------------------------------------------------------------------------
* Steps of 0.1 V from 0.2 V, then the range ends and mid-supply on their own.
let points = floor((vdd - 0.4)/0.1 + 1e-6) + 1
let vlist = vector(points + 3)
let index = 0
while index < points
  let vlist[index] = 0.2 + 0.1*index
  let index = index + 1
end
let vlist[points]     = 0.2
let vlist[points + 1] = vdd/2
let vlist[points + 2] = vdd - 0.2
let cap = vector(points + 3)

let index = 0
while index < points + 3
  let vnow = vlist[index]
  alter vtune dc = vnow
  ac lin 1 5.3e9 5.3e9
  let idiff = (i(vvarn) - i(vvarp))/2
  let cnow = real(imag(idiff))/(2*pi*freq)*1e15
  let cap[index] = cnow
  if index < points
    let millivolt = floor(vnow*1000 + 0.5)
    echo "cv_{$&millivolt}mv_ff = $&cnow"
  end
  destroy
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let c_low   = cap[points]
let c_mid   = cap[points + 1]
let c_high  = cap[points + 2]
let cmax_ff = vecmax(cap)
let cmin_ff = vecmin(cap)
let ratio   = cmax_ff/cmin_ff
let range_ff = cmax_ff - cmin_ff
let c_mid_ff = c_mid
let up_ff   = abs(c_mid - c_high)
let down_ff = abs(c_low - c_mid)
echo "tank_cm = $&tank_cm"
echo "cmax_ff = $&cmax_ff"
echo "cmin_ff = $&cmin_ff"
echo "ratio = $&ratio"
echo "range_ff = $&range_ff"
echo "c_mid_ff = $&c_mid_ff"
echo "up_ff = $&up_ff"
echo "down_ff = $&down_ff"
.endc
.end
