* buffer.sp  LO buffer swing at 5.6 GHz into div_cml
* ------------------------------------------------------------------------------
* buffer.sp  LO buffer swing at 5.6 GHz into div_cml
* ------------------------------------------------------------------------------

.param fin   = 5.6G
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
* VCO stand-in, tank impedance and wiring
* ------------------------------------------------------------------------------

Vtank_p    src_p    0  sin(0.65 {swing/2}  {fin} 0 0 0)
Vtank_n    src_n    0  sin(0.65 {-swing/2} {fin} 0 0 0)
Rtank_p    src_p    tank_p  150
Rtank_n    src_n    tank_n  150
XCwire_p   tank_p   0  cap_cmim w=3.6u l=3.6u m=1
XCwire_n   tank_n   0  cap_cmim w=3.6u l=3.6u m=1

* ------------------------------------------------------------------------------
* Buffer, its 40 fF loads and the running divider
* ------------------------------------------------------------------------------

Xbuffer    tank_p tank_n lo_p lo_n ibias_buffer en enb vdd_buffer 0 lo_buffer
XCload_p   lo_p     0  cap_cmim w=5.12u l=5.12u m=1
XCload_n   lo_n     0  cap_cmim w=5.12u l=5.12u m=1

Xdivider   lo_p lo_n div_p div_n ibias_divider en enb vdd_divider 0 div_cml
XCnext_p   div_p    0  cap_cmim w=1.8u l=1.8u m=1
XCnext_n   div_n    0  cap_cmim w=1.8u l=1.8u m=1

.save v(lo_p) v(lo_n) i(Vbuffer)

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------

* The tail mirror gate takes about 10 ns to charge from tail_bias, so the
* figures are read after 18 ns.

.control
let period = 1/5.6e9
let maxstep = period/60
tran $&maxstep 20n 0 $&maxstep

let lo_diff = v(lo_p) - v(lo_n)
meas tran lo_high max lo_diff from=18n to=20n
meas tran lo_low  min lo_diff from=18n to=20n
meas tran supply  avg i(Vbuffer) from=18n to=20n

let swing_mv  = 1000*(lo_high - lo_low)/2
let buffer_ma = 1000*supply
echo "swing_mv = $&swing_mv"
echo "buffer_ma = $&buffer_ma"
.endc

.end
