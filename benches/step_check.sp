* step_check.sp  Code-8 frequency at two transient step limits
* ------------------------------------------------------------------------------
* step_check.sp  Code-8 frequency at two transient step limits
* ------------------------------------------------------------------------------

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
* Code 8 from the drivers
* ------------------------------------------------------------------------------
vcode3 code3 0 {vddd}
vcode2 code2 0 0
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
* The kit's svaricap well diode returns NaN at 55 C and above unless its
* junction potential is held constant (tlevc=1).
altermod xvar.xc3:dsubw tlevc=1
altermod xvar.xc4:dsubw tlevc=1

let steps = vector(2)
let steps[0] = 3.1e-12
let steps[1] = 1.55e-12
let freqs = vector(2)

* ------------------------------------------------------------------------------
* Two runs, trap at T/60 and T/120
* ------------------------------------------------------------------------------
let run = 0
while run < 2
  let step = steps[run]
  tran $&step 40n 0 $&step

  * mean frequency over whole periods between 20 ns and 40 ns
  let vd = v(tank_p) - v(tank_n)
  let tv = time
  let points = length(vd)
  let count = 0
  let first = 0
  let last = 0
  let k = 1
  while k < points
    if tv[k] > 20e-9
      if vd[k] > 0
        if vd[k-1] <= 0
          let last = tv[k-1] - vd[k-1]*(tv[k] - tv[k-1])/(vd[k] - vd[k-1])
          if count = 0
            let first = last
          end
          let count = count + 1
        end
      end
    end
    let k = k + 1
  end
  let freqs[run] = (count - 1)/(last - first)
  destroy
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let f_t60_ghz      = freqs[0]/1e9
let f_t120_ghz     = freqs[1]/1e9
let step_error_pct = 100*abs(freqs[0] - freqs[1])/freqs[1]
echo "f_t60_ghz = $&f_t60_ghz"
echo "f_t120_ghz = $&f_t120_ghz"
echo "step_error_pct = $&step_error_pct"
.endc
.end
