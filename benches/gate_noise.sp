* gate_noise.sp  Noise at the varactor gates at the bias point
* ------------------------------------------------------------------------------
* gate_noise.sp  Noise at the varactor gates at the bias point
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tank at code 8, calibration finished
* ------------------------------------------------------------------------------
* hold is low, so the gate bias comes through its filter as in normal use.
vdd    vdd  0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter

xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core
xbank  tank_p tank_n 0 0 0 vdd vdd vdd vdd 0 0 cap_bank
xvar   tank_p tank_n vctrl 0 en vdd 0 varactor
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop   lo_p 0 40f
clon   lo_n 0 40f
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k

* loop filter at mid-supply; its own noise belongs to the loop, not this block
vtune  vt 0 dc {vdd/2} ac 1
rtune  vt vctrl 1k

* common mode of the two gates, which is what moves the varactor
egp    gate_half 0 xvar.gate_p 0 0.5
egn    gate_cm gate_half xvar.gate_n 0 0.5

.control
altermod xvar.xc3:dsubw tlevc=1
altermod xvar.xc4:dsubw tlevc=1
op
noise v(gate_cm) vtune dec 10 100k 10meg
setplot noise1
* point 10 of the sweep is 1 MHz
let at_hz = frequency[10]
let gate_noise_nv = onoise_spectrum[10]*1e9
echo "gate_noise_at_hz = $&at_hz"
echo "gate_noise_nv = $&gate_noise_nv"
.endc
.end
