* tuning.sp  Band coverage and overlap from the tank's AC resonance
* ------------------------------------------------------------------------------
* tuning.sp  Band coverage and overlap from the tank's AC resonance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
ven   en_s 0 {vdd}
ren   en_s en 100
iref  0 iref 50u
xbias iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
xfilt nbias ngate iref en enb 0 vdd 0 tail_filter

* CML blocks stand in as their bias diodes
rbuf  ib_buf 0 10k
rdiv  ib_div 0 10k
rc2c  ib_c2c 0 20k

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
xind  tank_p tank_n ind_tank
xcore tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core
xbank tank_p tank_n b0 b1 b2 b3 b0n b1n b2n b3n 0 cap_bank
xvar  tank_p tank_n vctrl 0 en vdd 0 varactor
xbuf  tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop  lo_p 0 40f
clon  lo_n 0 40f

* code lines as the drivers leave them
vb0   b0  0 0
vb1   b1  0 0
vb2   b2  0 0
vb3   b3  0 0
vb0n  b0n 0 {vdd}
vb1n  b1n 0 {vdd}
vb2n  b2n 0 {vdd}
vb3n  b3n 0 {vdd}

vtune vt 0 0.6
rtune vt vctrl 1k

* differential AC drive
iacp 0 tank_p dc 0 ac 0.5
iacn 0 tank_n dc 0 ac -0.5

.csparam vsupply = {vdd}

.control
* The kit's svaricap well diode has vj = 0.1 V, which its default temperature
* law drives below zero above about 50 C, so every hot run stops on NaN.
* Holding vj constant (tlevc=1) touches only that well-to-substrate diode.
altermod xvar.xc3:dsubw tlevc=1
altermod xvar.xc4:dsubw tlevc=1
let vdd = vsupply
let vlist = vector(3)
let vlist[0] = 0.2
let vlist[1] = vdd/2
let vlist[2] = vdd - 0.2
let flow  = vector(16)
let fmid  = vector(16)
let fhigh = vector(16)

let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter vb0  dc = bit0*vdd
  alter vb1  dc = bit1*vdd
  alter vb2  dc = bit2*vdd
  alter vb3  dc = bit3*vdd
  alter vb0n dc = vdd - bit0*vdd
  alter vb1n dc = vdd - bit1*vdd
  alter vb2n dc = vdd - bit2*vdd
  alter vb3n dc = vdd - bit3*vdd
  let index = 0
  while index < 3
    alter vtune dc = vlist[index]
    ac lin 2001 4e9 7e9
    let zim = imag(v(tank_p) - v(tank_n))
    meas ac fres when zim=0 fall=1
    if index = 0
      let flow[code] = fres
    end
    if index = 1
      let fmid[code] = fres
    end
    if index = 2
      let fhigh[code] = fres
    end
    destroy
    let index = index + 1
  end
  let code = code + 1
end

* coverage and overlap
let f_lowest_ghz  = vecmin(flow)/1e9
let f_highest_ghz = vecmax(fhigh)/1e9
let overlap = vector(15)
let stepup  = vector(15)
let reachup = vector(15)
let reachdn = vector(15)
let code = 0
while code < 15
  let overlap[code] = fhigh[code+1] - flow[code]
  let stepup[code]  = fmid[code] - fmid[code+1]
  let reachdn[code] = (fmid[code] - flow[code])/stepup[code]
  let reachup[code] = (fhigh[code+1] - fmid[code+1])/stepup[code]
  let code = code + 1
end
let overlap_mhz     = vecmin(overlap)/1e6
let step_min_mhz    = vecmin(stepup)/1e6
let step_max_mhz    = vecmax(stepup)/1e6
let reach_up_steps  = vecmin(reachup)
let reach_down_steps = vecmin(reachdn)
let f8_ghz = fmid[8]/1e9
let f1_ghz = fmid[1]/1e9
let f0_ghz = fmid[0]/1e9
let f15_ghz = fmid[15]/1e9
let step8_mhz = stepup[7]/1e6

echo "f_lowest_ghz = $&f_lowest_ghz"
echo "f_highest_ghz = $&f_highest_ghz"
echo "overlap_mhz = $&overlap_mhz"
echo "reach_up_steps = $&reach_up_steps"
echo "reach_down_steps = $&reach_down_steps"
echo "step_min_mhz = $&step_min_mhz"
echo "step_max_mhz = $&step_max_mhz"
echo "f8_mid_ghz = $&f8_ghz"
echo "f1_mid_ghz = $&f1_ghz"
echo "f0_mid_ghz = $&f0_ghz"
echo "f15_mid_ghz = $&f15_ghz"
echo "step8_mhz = $&step8_mhz"
.endc
.end
