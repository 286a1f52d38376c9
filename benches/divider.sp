* ------------------------------------------------------------------------------
* divider.sp  CML to CMOS converter and two TSPC stages
* ------------------------------------------------------------------------------

.param fin    = 3.1e9
.param swing  = 0.2
.param cm     = 0.85
.param tsleep = 15n

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddd   vddd   0 {vddd}
vss    vss    0 0
vbias  vbias  0 {vdd}

ven    en_s   0 pwl(0 0 0.5n 0 0.55n {vdd} {tsleep} {vdd} {tsleep + 50p} 0)
ren    en_s   en 100
venb   enb_s  0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {tsleep} 0 {tsleep + 50p} {vdd})
renb   enb_s  enb 100

* The bias has its own supply, so the shunt resistor is not counted in sleep.
ibias  vbias  ibias pwl(0 0 0.5n 0 0.55n 25u {tsleep} 25u {tsleep + 50p} 0)
rbias  vbias  ibias 1meg

* ------------------------------------------------------------------------------
* CML source
* ------------------------------------------------------------------------------
* The sine stops at tsleep and holds its value, as a sleeping CML stage would.
bsrcp  srcp   0 v = {cm} + {swing} * sin(2 * pi * {fin} * min(time, {tsleep}))
bsrcn  srcn   0 v = {cm} - {swing} * sin(2 * pi * {fin} * min(time, {tsleep}))
rsrcp  srcp   in_p 200
rsrcn  srcn   in_n 200

* ------------------------------------------------------------------------------
* Chain under test
* ------------------------------------------------------------------------------
xconv  in_p in_n clk ibias en enb vdd vddd vss cml2cmos
xdiv2  clk  half    en enb vddd vss div_tspc
xdiv4  half quarter en enb vddd vss div_tspc
cload  quarter 0 10f

.save v(vddd) v(quarter) i(vdd) i(vddd)

.control
let fin     = 3.1e9
let maxstep = 1 / fin / 60
let worst   = 0

* Sleep is entered at four points one input period apart, so that both
* stages go to sleep from each of their states.
foreach shift 0 1 2 3
  let entry = 15e-9 + $shift / fin
  alterparam tsleep = $&entry
  reset
  tran 1p 265n 0 $&maxstep

  * running figures
  if $shift = 0
    meas tran supply find v(vddd) at=1n
    let threshold = supply / 2
    meas tran first when v(quarter) = $&threshold rise=4
    meas tran last  when v(quarter) = $&threshold rise=10
    let ratio = fin * (last - first) / 6
    echo "ratio = $&ratio"
    meas tran cmos_avg   avg i(vddd) from=$&first to=$&last
    meas tran analog_avg avg i(vdd)  from=$&first to=$&last
    let cmos_ua   = -cmos_avg * 1e6
    let analog_ua = -analog_avg * 1e6
    echo "cmos_ua = $&cmos_ua"
    echo "analog_ua = $&analog_ua"
  end

  * sleep current, 220 ns after entry
  meas tran sleep_vdd  avg i(vdd)  from=235n to=265n
  meas tran sleep_vddd avg i(vddd) from=235n to=265n
  let total = -(sleep_vdd + sleep_vddd) * 1e9
  echo "sleep entry $shift: $&total nA"
  if total > worst
    let worst = total
  end
end
echo "sleep_na = $&worst"
.endc
.end
