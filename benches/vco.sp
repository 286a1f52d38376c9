* vco.sp  Core operating point, headroom and capacitance at bias
* ------------------------------------------------------------------------------
* vco.sp  Core operating point, headroom and capacitance at bias
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bias and core
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
ven   en_s 0 {vdd}
ren   en_s en 100
iref  0 iref 50u
xbias iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt nbias ngate iref en enb 0 vdd 0 tail_filter
rbuf  ib_buf 0 10k
rdiv  ib_div 0 10k
rc2c  ib_c2c 0 20k
xcore tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core

* holds the balanced point and drives the pairs differentially
vdiff tank_p tank_n dc 0 ac 1

.control
op
let vtail   = v(xcore.tail)
let vgs_n   = v(tank_p) - v(xcore.tail)
let vsg_p   = v(xcore.vcore) - v(xcore.gate_p)
let vsd_p   = v(xcore.vcore) - v(tank_p)
let vdsat   = @n.xcore.xm5.nsg13_lv_nmos[vdss]
let margin  = (vtail - vdsat)*1000
let icore   = @n.xcore.xm5.nsg13_lv_nmos[ids]*1000
let vcm     = v(tank_p)
let drop    = v(nbias) - v(ngate)
let gm_tail = @n.xcore.xm5.nsg13_lv_nmos[gm]
let leak_uv = drop*1e6
let leak_pct = drop*gm_tail/@n.xcore.xm5.nsg13_lv_nmos[ids]*100
echo "tail_vds = $&vtail"
echo "tail_vdsat = $&vdsat"
echo "tail_margin_mv = $&margin"
echo "vgs_n = $&vgs_n"
echo "vsg_p = $&vsg_p"
echo "vsd_p = $&vsd_p"
echo "tank_cm = $&vcm"
echo "tail_ma = $&icore"
echo "gate_drop_uv = $&leak_uv"
echo "leak_shift_pct = $&leak_pct"

ac lin 1 5.3e9 5.3e9
let cdiff = -imag(i(vdiff))/(2*3.14159265*5.3e9)*1e15
let core_cap_ff = real(cdiff)
echo "core_cap_ff = $&core_cap_ff"
.endc
.end
