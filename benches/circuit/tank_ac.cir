* ------------------------------------------------------------------------------
* tank_ac.cir  Tank at its bias point for AC resonance
* ------------------------------------------------------------------------------

* Included after the corner header and the cell netlists. The code lines are
* set from the parameter code and the varactor from vtune_dc.

vdd    vdd  0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter

xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core
xbank  tank_p tank_n b0 b1 b2 b3 b0n b1n b2n b3n 0 cap_bank
xvar   tank_p tank_n vctrl 0 en vdd 0 varactor
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop   lo_p 0 40f
clon   lo_n 0 40f
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k

vb0    b0  0 {vdd*(code - 2*floor(code/2))}
vb1    b1  0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2    b2  0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3    b3  0 {vdd*floor(code/8)}
vb0n   b0n 0 {vdd - vdd*(code - 2*floor(code/2))}
vb1n   b1n 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vb2n   b2n 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vb3n   b3n 0 {vdd - vdd*floor(code/8)}

vtune  vt 0 {vtune_dc}
rtune  vt vctrl 1k

iacp   0 tank_p dc 0 ac 0.5
iacn   0 tank_n dc 0 ac -0.5
