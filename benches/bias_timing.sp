* bias_timing.sp  VCO tail current through wake, done and a short sleep
* ------------------------------------------------------------------------------
* bias_timing.sp  VCO tail current through wake, done and a short sleep
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}

* iref settles 10 ns before en
iiref  0 iref_s pwl(0 0 4n 0 5n 50u)
riref  iref_s 0 1meg
rirefs iref_s iref 100

* Wake at 15 ns, done at 300 ns, then en low for 10 ns from 350 ns. lo_cal
* clears done asynchronously, so hold rises with en's fall.
ven    en_s 0 pwl(0 0 15n 0 15.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd})
ren    en_s en 100
vhold  hold_s 0 pwl(0 {vddd} 300n {vddd} 300.1n 0 350.5n 0 350.6n {vddd})
rhold  hold_s hold 100

* ------------------------------------------------------------------------------
* Bias, filter, core and tank
* ------------------------------------------------------------------------------
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias ngate iref en enb hold vdd 0 tail_filter

* The tank is damped with 10 ohm across it, because an oscillating core
* swings its tail current by several mA at twice the carrier and hides the
* bias edge. The damping leaves the bias point unchanged.
vcore  vdd vdd_core 0
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd_core 0 vco_core
xind   tank_p tank_n ind_tank
rdamp  tank_p tank_n 10

* ------------------------------------------------------------------------------
* Biased loads
* ------------------------------------------------------------------------------
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
xdcml  lo_p lo_n div2_p div2_n ib_div en enb vdd 0 div_cml
xc2c   div2_p div2_n div2 ib_c2c en enb vdd vddd 0 cml2cmos
xtspc  div2 div4 en enb vddd 0 div_tspc
cdiv4  div4 0 5f

.save v(en) v(hold) v(nbias) v(ngate) v(xfilt.boost) v(xfilt.wide) @n.xcore.xm5.nsg13_lv_nmos[ids]

.csparam vsupply = {vdd}

.control
let vdd = vsupply
let half = vsupply/2

tran 10p 450n 0 10p
let itail = @n.xcore.xm5.nsg13_lv_nmos[ids]
wrdata wake.txt itail v(ngate) v(nbias) v(xfilt.boost) v(xfilt.wide) v(hold) v(en)

* settled tail before done, and after the switch opens
meas tran t_en when v(en)=$&half rise=1
meas tran t_en2 when v(en)=$&half rise=2
meas tran tail_a avg itail from=280n to=300n
meas tran tail_b avg itail from=310n to=350n
meas tran nbias_avg avg v(nbias) from=280n to=300n

* tail at 90 % of its settled value after each rise of en
let target = 0.9*tail_a
meas tran t_tail when itail=$&target rise=1 td=15n
meas tran t_tail2 when itail=$&target rise=1 td=360n
meas tran peak max itail from=15n to=450n

let tail_on_ns = (t_tail - t_en)*1e9
let tail_on_pulse_ns = (t_tail2 - t_en2)*1e9
let tail_ma = tail_a*1000
let tail_peak_ma = peak*1000
let done_step_pct = (tail_b - tail_a)/tail_a*100
let nbias_v = nbias_avg
echo "tail_on_ns = $&tail_on_ns"
echo "tail_on_pulse_ns = $&tail_on_pulse_ns"
echo "tail_ma = $&tail_ma"
echo "tail_peak_ma = $&tail_peak_ma"
echo "done_step_pct = $&done_step_pct"
echo "nbias_v = $&nbias_v"
.endc
.end
