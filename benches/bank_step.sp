* bank_step.sp  Tank frequency through a code step 8 to 4
* ------------------------------------------------------------------------------
* bank_step.sp  Tank frequency through a code step 8 to 4
* ------------------------------------------------------------------------------

.param clear_first = 0
.param t_first     = 32n
.param t_second    = 36.5n
.param t_set       = {t_first + clear_first*(t_second - t_first)}
.param t_clear     = {t_second - clear_first*(t_second - t_first)}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k

* ------------------------------------------------------------------------------
* Tank and buffer
* ------------------------------------------------------------------------------
xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core
xbank  tank_p tank_n b0 b1 b2 b3 b0n b1n b2n b3n 0 cap_bank
xvar   tank_p tank_n vctrl 0 en vdd 0 varactor
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop   lo_p 0 40f
clon   lo_n 0 40f

vtune  vt 0 {vdd/2}
rtune  vt vctrl 1k

* 1 mV differential kick to start the tank
ikick  tank_n tank_p pulse(0 18u 0.5n 10p 10p 40p 1)

* ------------------------------------------------------------------------------
* Code lines and drivers
* ------------------------------------------------------------------------------
* Code 8 steps to 4 through 12 (bit 2 set first) or through 0 (bit 3 cleared
* first), with the second edge three divider periods after the first.
vcode3 c3_s 0 pwl(0 {vddd} {t_clear} {vddd} {t_clear + 100p} 0)
rcode3 c3_s code3 100
vcode2 c2_s 0 pwl(0 0 {t_set} 0 {t_set + 100p} {vddd})
rcode2 c2_s code2 100
vcode1 code1 0 0
vcode0 code0 0 0

xdrv0  b0  code0 vddd 0 sg13g2_buf_4
xdrv1  b1  code1 vddd 0 sg13g2_buf_4
xdrv2  b2  code2 vddd 0 sg13g2_buf_4
xdrv3  b3  code3 vddd 0 sg13g2_buf_4
xdrn0  b0n code0 vddd 0 sg13g2_inv_2
xdrn1  b1n code1 vddd 0 sg13g2_inv_2
xdrn2  b2n code2 vddd 0 sg13g2_inv_2
xdrn3  b3n code3 vddd 0 sg13g2_inv_2

.save v(tank_p) v(tank_n)
.option method=trap

.control
let edge_first  = 32.05e-9
let edge_second = 36.55e-9
let results     = vector(12)

* ------------------------------------------------------------------------------
* Set before clear, then clear before set
* ------------------------------------------------------------------------------
let case = 0
while case < 2
  if case = 1
    alterparam clear_first = 1
    reset
  end

  * The kit's svaricap well diode returns NaN at 55 C and above unless its
  * junction potential is held constant (tlevc=1). A reset drops this, so it
  * is set again before each run.
  altermod xvar.xc3:dsubw tlevc=1
  altermod xvar.xc4:dsubw tlevc=1

  * Trap at a sixtieth of the code-0 period (about 6.6 GHz)
  tran 2.5p 75n 0 2.5p

  * rising zero crossings of the differential tank voltage
  let vd = v(tank_p) - v(tank_n)
  let tv = time
  let points = length(vd)
  let crossing = vector(1000)
  let count = 0
  let k = 1
  while k < points
    if vd[k] > 0
      if vd[k-1] <= 0
        let crossing[count] = tv[k-1] - vd[k-1]*(tv[k] - tv[k-1])/(vd[k] - vd[k-1])
        let count = count + 1
      end
    end
    if count > 998
      break
    end
    let k = k + 1
  end

  * period-by-period frequency, and averages over the steady windows
  let f_max = 0
  let f_between = 0
  let n8 = 0
  let first8 = 0
  let last8 = 0
  let n4 = 0
  let first4 = 0
  let last4 = 0
  let k = 1
  while k < count
    let t_now = crossing[k]
    let f_now = 1/(crossing[k] - crossing[k-1])
    if t_now > edge_first
      if f_now > f_max
        let f_max = f_now
      end
      if t_now < edge_second
        if f_now > f_between
          let f_between = f_now
        end
      end
    end
    if t_now > 20e-9
      if t_now < 31e-9
        if n8 = 0
          let first8 = t_now
        end
        let last8 = t_now
        let n8 = n8 + 1
      end
    end
    if t_now > 65e-9
      if n4 = 0
        let first4 = t_now
      end
      let last4 = t_now
      let n4 = n4 + 1
    end
    let k = k + 1
  end
  let f8 = (n8 - 1)/(last8 - first8)
  let f4 = (n4 - 1)/(last4 - first4)

  * last period after the second edge that is more than 0.2 % off the final value
  let t_settle = edge_second
  let k = 1
  while k < count
    let t_now = crossing[k]
    let f_now = 1/(crossing[k] - crossing[k-1])
    if t_now > edge_second
      if abs(f_now - f4) > 0.002*f4
        let t_settle = t_now
      end
    end
    let k = k + 1
  end

  let results[6*case]     = f_max
  let results[6*case + 1] = f_between
  let results[6*case + 2] = f8
  let results[6*case + 3] = f4
  let results[6*case + 4] = t_settle - edge_second
  let results[6*case + 5] = count
  destroy
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let f_max_ghz             = results[0]/1e9
let f_between_max_ghz     = results[1]/1e9
let f_code8_ghz           = results[2]/1e9
let f_code4_ghz           = results[3]/1e9
let settle_ns             = results[4]*1e9
let overshoot_pct         = 100*(results[0] - results[3])/results[3]
let f_max_clear_first_ghz = results[6]/1e9
let f_between_clear_first_ghz = results[7]/1e9
echo "f_max_ghz = $&f_max_ghz"
echo "f_between_max_ghz = $&f_between_max_ghz"
echo "f_code8_ghz = $&f_code8_ghz"
echo "f_code4_ghz = $&f_code4_ghz"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "f_max_clear_first_ghz = $&f_max_clear_first_ghz"
echo "f_between_clear_first_ghz = $&f_between_clear_first_ghz"
.endc
.end
