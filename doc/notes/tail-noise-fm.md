# Tail noise through the swing

## 1 Result

The tail (XM5 of vco_core) takes its gate from the reference's diode node
nbias through the low-pass of tail_filter (XR1, rhigh 0.5 um by 990 um, and
XC1, ten cap_cmim of 30 um by 30 um, to vss). XM10, the tail's reference under
the replica pair, has its gate on nbias, so the filter feeds XM5 alone. With
the filter the noise bench meets the phase_noise row at every corner. The
figures below come from the noise bench at tt, slow and fast (signoff sim of
the tree with tail_filter, hold low).

| Figure | tt | slow | fast |
|---|---|---|---|
| tail current at 1 MHz, nbias (pA/rtHz) | 284 | 254 | 301 |
| tail current at 1 MHz, ngate (pA/rtHz) | 53.8 | 47.6 | 63.9 |
| tail current for -104 dBc/Hz (pA/rtHz) | 205 | 310 | 139 |
| tail FM term alone (dBc/Hz) | -117.6 | -121.8 | -113.2 |
| tail FM share (%) | 10.6 | 5.2 | 22.1 |
| phase noise (dBc/Hz) | -107.85 | -109.02 | -106.62 |

Before the filter the row failed at every corner: -100.92, -103.42 and
-99.28 dBc/Hz at tt, slow and fast (noise bench in the clean-clone run of
.ci/run on commit 61aef52). The term alone was -101.84, -106.48 and
-99.93 dBc/Hz. The other terms of that run add up to -108.11, -106.38 and
-107.85 dBc/Hz, so for the row to hold the tail current density had to fall
from 299, 282 and 303 pA/rtHz to 183, 243 and 146 pA/rtHz. The bench now
prints that density at its own operating point (tail_needed_pa).

## 2 Cause

The tail (3 mA) copies its 250 uA reference XM10 at 12 to 1, and tail_bias
makes that reference from the 50 uA iref through two more mirrors (2 to 1 into
the PMOS diode M6, 2.5 to 1 into M8). Every source upstream reaches the tail
60 times as strong as in iref, and flicker noise is still large at 1 MHz. The
frequency then moves by dV/dI times df/dV, -3.5e10 Hz/A at tt and
-4.9e10 Hz/A at fast in the model, and -3.5e10 and -4.7e10 Hz/A on the
free-running runs of the bench.

The sources are listed below as tail current at 1 MHz (the instance's noise at
the node times the tail's gm, and XM5's own drain noise), at nbias and at
ngate, from the same runs. XM5's own noise and the filter resistor are not
filtered, and they now make up most of the tail's noise.

| Instance | Cell | tt nbias | tt ngate | slow nbias | slow ngate | fast nbias | fast ngate |
|---|---|---|---|---|---|---|---|
| M6, PMOS diode 16u/1u | tail_bias | 161.7 | 0.5 | 137.9 | 0.3 | 172.2 | 1.0 |
| XM10, tail reference 40u/0.36u | vco_core | 161.7 | 0.5 | 157.9 | 0.3 | 163.8 | 0.9 |
| M8, PMOS mirror 40u/1u | tail_bias | 106.2 | 0.4 | 101.1 | 0.2 | 112.5 | 0.6 |
| R1, iref degeneration | tail_bias | 78.1 | 0.9 | 50.1 | 0.6 | 88.0 | 1.0 |
| R2, M5 degeneration | tail_bias | 60.6 | 0.2 | 50.5 | 0.1 | 65.5 | 0.4 |
| M3, iref diode 10u/1u | tail_bias | 56.7 | 0.6 | 33.6 | 0.4 | 68.8 | 0.8 |
| M5, NMOS mirror 20u/1u | tail_bias | 43.4 | 0.1 | 29.6 | 0.1 | 51.1 | 0.3 |
| XM5, tail's own drain noise | vco_core | 44.5 | 44.5 | 42.2 | 42.1 | 46.8 | 47.0 |
| XR1, filter resistor | tail_filter | 1.7 | 29.8 | 2.3 | 21.7 | 1.3 | 42.4 |
| all | | 284.3 | 53.8 | 253.7 | 47.6 | 301.3 | 63.9 |

At slow the gate shift of vco_core (X33, XM13) and the replica pair (XM11,
XM12) put 13 to 16 pA/rtHz each on nbias and less than 2.5 on ngate. The
filter resistor is 3.21, 4.66 and 2.10 Mohm at tt, slow and fast, and its
.noise density in the bench's own check is 4kT/R within 0.01 % at each.

## 3 Mends tried

The following variants of tail_bias were simulated in scratch decks at each
corner before the filter. None was drawn into cells/tail_bias.sch. The
figures are tail current at 1 MHz in pA/rtHz.

| Variant | tt | slow | fast | Drawback |
|---|---|---|---|---|
| present cell | 299 | 282 | 303 | |
| M8's gate through 200 kohm with 30 pF to vdd | 214 | 221 | 210 | start-up, see below |
| as above, with a 120u/0.36u diode beside XM10 at nbias and M8 four times wider | 107 | 96 | 116 | tail 2.33 mA at slow |
| no filter, a 440u/0.36u diode at nbias, M8 twelve times and M5, M6 eight times wider | 126 | | | 3.5 mA more supply current |

A filter on M8's gate removes the chain upstream of M8, but XM10 and M8 alone
still give about 200 pA/rtHz. A 30 pF gate must also be pulled from vdd to
about 0.47 V at enable by M5's 100 uA (more than 200 ns) and then settles
through M6's 2.1 kohm (1/gm, about 65 ns), while the startup row allows 20 ns.
A diode beside XM10 dilutes XM10's noise, but it does not sit under the
replica pair, so its drain is not at the tail's drain voltage and the tail
current falls below the 2.6 mA of tail_current at the slow corner.

A filter between nbias and ngate as they were wired would sit inside the
reference's own loop, because XM10's gate was ngate and its current returns
to nbias through the replica pair. Within that loop's bandwidth it would filter
neither XM10 nor M8, so XM10's gate was moved onto nbias first.

## 4 Fix

tail_filter feeds ngate from nbias through XR1 and XC1, and XM10's gate is on
nbias. The resistor's own noise, sqrt(4kT/R) over 2 pi fm C at the gate,
stays at 22 to 42 pA/rtHz of tail current, and XM5's own noise at 42 to
47 pA/rtHz, so the tail carries 48 to 64 pA/rtHz against 139 to 310 needed.
The cell's wake path (the boost and the bypass switches) is off in the noise
bench, which holds hold low as after done. Its start-up and settling rows are
covered by the whole and bias_timing benches, which were not run here.
