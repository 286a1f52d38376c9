* divider.sp  Divider chain from the tank to div8, and its sleep
* ------------------------------------------------------------------------------
* divider.sp  Divider chain from the tank to div8, and its sleep
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------
* ftop is the model's highest large-signal frequency plus 3 %, and 0.5 V the
* least peak differential swing that the vco_swing rows allow. The sine stops
* at tsleep and holds its value, as a sleeping VCO would.
.param ftop   = 6.6e9
.param fin    = {ftop}
.param swing  = 0.5
.param cm     = 0.9
.param tsleep = 40n

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddd   vddd   0 {vddd}
vss    vss    0 0
vbias  vbias  0 {vdd}

ven    en_s   0 pwl(0 0 0.5n 0 0.55n {vdd} {tsleep} {vdd} {tsleep + 50p} 0)
ren    en_s   en 100

* The bias has its own supply, so tail_bias is not counted in sleep. iref
* keeps flowing in sleep, where tail_bias sinks it.
iref   0      iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vbias vss tail_bias

* vco_core's tail reference stands in as its bias diode (about 0.39 V at
* 250 uA, tt)
rcore  nbias  0 1.6k

bsrcp  srcp   0 v = {cm} + {swing/2} * sin(2 * pi * {fin} * min(time, {tsleep}))
bsrcn  srcn   0 v = {cm} - {swing/2} * sin(2 * pi * {fin} * min(time, {tsleep}))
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

.save v(vddd) v(srcp) v(srcn) v(div2_p) v(div2_n) v(quarter) i(vdd) i(vddd)

.option klu
.csparam ftop = {ftop}

.control
let maxstep = 1 / ftop / 60
let worst   = 0

* Sleep is entered at four points one div_cml output period apart, so that
* both TSPC stages go to sleep from each of their states.
foreach shift 0 1 2 3
  let entry = 40e-9 + 2 * $shift / ftop
  alterparam tsleep = $&entry
  reset
  tran 1p 290n 0 $&maxstep

  * running figures from counted edges between the 4th and 10th div8 edges
  if $shift = 0
    meas tran supply find v(vddd) at=1n
    let threshold = supply / 2
    meas tran first when v(quarter) = $&threshold rise=4
    meas tran last  when v(quarter) = $&threshold rise=10
    let points = length(time)
    let upper  = points - 1
    let lower  = points - 2
    let later  = time[1,$&upper]
    let inside = (later ge first) and (later lt last)
    let tank   = (v(srcp) - v(srcn)) gt 0
    let half   = (v(div2_p) - v(div2_n)) gt 0
    let tank_edges = ((tank[1,$&upper] - tank[0,$&lower]) gt 0.5) * inside
    let half_edges = ((half[1,$&upper] - half[0,$&lower]) gt 0.5) * inside
    let chain_ratio = mean(tank_edges) * length(tank_edges) / 6
    let ratio       = mean(half_edges) * length(half_edges) / 6
    echo "chain_ratio = $&chain_ratio"
    echo "ratio = $&ratio"
    meas tran cmos_avg   avg i(vddd) from=$&first to=$&last
    meas tran analog_avg avg i(vdd)  from=$&first to=$&last
    let cmos_ua   = -cmos_avg * 1e6
    let analog_ua = -analog_avg * 1e6
    echo "cmos_ua = $&cmos_ua"
    echo "analog_ua = $&analog_ua"
  end

  * sleep current, 220 ns after entry
  meas tran sleep_vdd  avg i(vdd)  from=260n to=290n
  meas tran sleep_vddd avg i(vddd) from=260n to=290n
  let total = -(sleep_vdd + sleep_vddd) * 1e9
  echo "sleep entry $shift: $&total nA"
  if total > worst
    let worst = total
  end
end
echo "sleep_na = $&worst"
.endc
.end
