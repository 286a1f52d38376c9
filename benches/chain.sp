* chain.sp  Divider chain from the tank to div8 under mismatch
* ------------------------------------------------------------------------------
* chain.sp  Divider chain from the tank to div8 under mismatch
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------
* ftop is the model's highest large-signal frequency plus 3 %, and 0.5 V the
* least peak differential swing that the vco_swing rows allow
.param ftop   = 6.6e9
.param fin    = {ftop}
.param swing  = 0.5
.param cm     = 0.9

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddd   vddd   0 {vddd}
vss    vss    0 0
vbias  vbias  0 {vdd}

ven    en_s   0 pwl(0 0 0.5n 0 0.55n {vdd})
ren    en_s   en 100

iref   0      iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vbias vss tail_bias

* vco_core's tail reference stands in as its bias diode (about 0.39 V at
* 250 uA, tt)
rcore  nbias  0 1.6k

bsrcp  srcp   0 v = {cm} + {swing/2} * sin(2 * pi * {fin} * time)
bsrcn  srcn   0 v = {cm} - {swing/2} * sin(2 * pi * {fin} * time)
rsrcp  srcp   tank_p 150
rsrcn  srcn   tank_n 150

* ------------------------------------------------------------------------------
* Chain under test, as wired in the macro
* ------------------------------------------------------------------------------
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd vss lo_buffer
clop   lo_p   0 40f
clon   lo_n   0 40f
xdcml  lo_p lo_n div2_p div2_n ib_div en enb vdd vss div_cml
xconv  div2_p div2_n clk ib_c2c en enb vdd vddd vss cml2cmos
xdiv2  clk  half    en enb vddd vss div_tspc
xdiv4  half quarter en enb vddd vss div_tspc
cload  quarter 0 10f

.save v(vddd) v(srcp) v(srcn) v(quarter)

.csparam ftop = {ftop}

.control
let maxstep = 1 / ftop / 60
tran 1p 40n 0 $&maxstep

* tank edges counted over eight div8 periods, from its 6th to its 14th edge
meas tran supply find v(vddd) at=1n
let threshold = supply / 2
meas tran first when v(quarter) = $&threshold rise=6
meas tran last  when v(quarter) = $&threshold rise=14
let points = length(time)
let upper  = points - 1
let lower  = points - 2
let later  = time[1,$&upper]
let inside = (later ge first) and (later lt last)
let tank   = (v(srcp) - v(srcn)) gt 0
let edges  = ((tank[1,$&upper] - tank[0,$&lower]) gt 0.5) * inside
let ratio  = mean(edges) * length(edges) / 8
echo "ratio = $&ratio"
.endc
.end
