* prescaler.sp  LO buffer and div_cml at 4.5 GHz and the top
* ------------------------------------------------------------------------------
* prescaler.sp  LO buffer and div_cml at 4.5 GHz and the top
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* ftop is the model's highest large-signal frequency plus 3 %
.param ftop  = 6.6G
* 4.5 GHz lies below the lowest band
.param fin   = 4.5G
.param swing = 0.5

* ------------------------------------------------------------------------------
* Supplies, bias and enable
* ------------------------------------------------------------------------------
Vdd        vdd      0  {vdd}
Vbuffer    vdd      vdd_buffer  0
Vdivider   vdd      vdd_divider 0

Ven        en_src   0  pulse(0 {vdd} 0.2n 50p 50p 1 2)
Ren        en_src   en   100

Iref       0        iref  50u
Xbias      iref en enb nbias ibias_buffer ibias_divider ibias_c2c vdd 0 tail_bias

* Absent blocks stand in as their bias diodes (vco_core's tail reference sits
* near 0.39 V at 250 uA at tt)
Rcore      nbias      0  1.6k
Rc2c       ibias_c2c  0  20k

* ------------------------------------------------------------------------------
* Tank stand-in, its impedance and wiring
* ------------------------------------------------------------------------------
Vtank_p    src_p    0  sin(0.65 {swing/2}  {fin} 0 0 0)
Vtank_n    src_n    0  sin(0.65 {-swing/2} {fin} 0 0 0)
Rtank_p    src_p    tank_p  150
Rtank_n    src_n    tank_n  150
XCwire_p   tank_p   0  cap_cmim w=3.6u l=3.6u m=1
XCwire_n   tank_n   0  cap_cmim w=3.6u l=3.6u m=1

* ------------------------------------------------------------------------------
* Buffer, divider and the cml2cmos input load
* ------------------------------------------------------------------------------
Xbuffer    tank_p tank_n lo_p lo_n ibias_buffer en enb vdd_buffer 0 lo_buffer
XCload_p   lo_p     0  cap_cmim w=5.12u l=5.12u m=1
XCload_n   lo_n     0  cap_cmim w=5.12u l=5.12u m=1

Xdivider   lo_p lo_n div_p div_n ibias_divider en enb vdd_divider 0 div_cml
XCnext_p   div_p    0  cap_cmim w=1.8u l=1.8u m=1
XCnext_n   div_n    0  cap_cmim w=1.8u l=1.8u m=1

.save v(src_p) v(src_n) v(div_p) v(div_n) i(Vdivider)

* ------------------------------------------------------------------------------
* Two transients, each ratio from counted edges
* ------------------------------------------------------------------------------
* The divider starts from its balanced state without a reset once tail_bias
* has charged the mirror gates. It leaves that state at up to 11.4 ns at the
* slow corner, and its first period is short, so counting starts at 14 ns. Input
* edges are counted between the first and the ninth output edge, so a
* divider that slips or skips shows as a ratio off 2 by 1/8 or more.
.csparam ftop = {ftop}

.control
let maxstep = 1/ftop/60
let frequencies = vector(2)
let frequencies[0] = 4.5e9
let frequencies[1] = ftop
let ratios = vector(2)
let index = 0
while index < 2
  let frequency = frequencies[index]
  alterparam fin = $&frequency
  reset
  tran $&maxstep 19n 0 $&maxstep
  let input  = v(src_p) - v(src_n)
  let output = v(div_p) - v(div_n)
  meas tran out_first when output=0 rise=1 td=14n
  meas tran out_last  when output=0 rise=9 td=14n
  let high = input gt 0
  let points = length(high)
  let upper = points - 1
  let lower = points - 2
  let edges = (high[1,$&upper] - high[0,$&lower]) gt 0.5
  let later = time[1,$&upper]
  let inside = (later ge out_first) and (later lt out_last)
  let counted = edges * inside
  let ratios[index] = mean(counted) * length(counted) / 8
  if index = 1
    meas tran supply avg i(Vdivider) from=14n to=19n
  end
  let index = index + 1
end
let ratio_4g5 = ratios[0]
let ratio_top = ratios[1]
let div_ma    = 1000*supply
echo "ratio_4g5 = $&ratio_4g5"
echo "ratio_top = $&ratio_top"
echo "div_ma = $&div_ma"
.endc
.end
