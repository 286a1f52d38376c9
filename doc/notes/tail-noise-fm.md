# Tail noise through the swing

## 1 Result

With the tail FM term in the noise bench (doc/notes/phase-noise-estimate.md),
the phase_noise row fails at every corner: -100.92, -103.42 and
-99.28 dBc/Hz at tt, slow and fast against -104 dBc/Hz (noise bench in the
clean-clone run of .ci/run on commit 61aef52). The term alone is -101.84,
-106.48 and -99.93 dBc/Hz. For the row to hold with the other terms as they are, the
tail current density at 1 MHz must fall from 299, 282 and 303 pA/rtHz to
about 197, 249 and 133 pA/rtHz. The circuit is not mended yet.

## 2 Cause

The tail (XM5 of vco_core, 3 mA) copies its 250 uA reference XM10 at 12 to 1,
and tail_bias makes that reference from the 50 uA iref through two more
mirrors (2 to 1 into the PMOS diode M6, 2.5 to 1 into M8). Every source
upstream reaches the tail 60 times as strong as in iref, and flicker noise
is still large at 1 MHz. The frequency then moves by dV/dI times df/dV, about
-3.8e10 Hz/A at tt and -4.7e10 Hz/A at fast, where about half of df/dV is the
model's Groszkowski shift.

The sources are listed below as tail current at 1 MHz, from a scratch deck
at tt built from the noise bench's tank deck (noise at nbias times the
tail's gm, 39.6 mS).

| Device | Cell | Tail current (pA/rtHz) |
|---|---|---|
| M6, PMOS diode 16u/1u | tail_bias | 170 |
| XM10, tail reference 40u/0.36u | vco_core | 170 |
| M8, PMOS mirror 40u/1u | tail_bias | 112 |
| R1, iref degeneration 4.2 kohm | tail_bias | 82 |
| R2, M5 degeneration 2.1 kohm | tail_bias | 64 |
| M3, iref diode 10u/1u | tail_bias | 60 |
| M5, NMOS mirror 20u/1u | tail_bias | 46 |
| XM5, tail's own drain noise | vco_core | 45 |
| all | | 299 |

About 78 % of XM10's noise power at 1 MHz is flicker noise.

## 3 Mends tried

The following variants of tail_bias were simulated in the same scratch
decks at each corner. None was drawn into cells/tail_bias.sch.

| Variant | tt | slow | fast | Drawback |
|---|---|---|---|---|
| present cell | 299 | 282 | 303 | |
| M8's gate through 200 kohm with 30 pF to vdd | 214 | 221 | 210 | start-up, see below |
| as above, with a 120u/0.36u diode beside XM10 at nbias and M8 four times wider | 107 | 96 | 116 | tail 2.33 mA at slow |
| no filter, a 440u/0.36u diode at nbias, M8 twelve times and M5, M6 eight times wider | 126 | | | 3.5 mA more supply current |

The filter removes the chain upstream of M8, but XM10 and M8 alone still
give about 200 pA/rtHz, so the fast corner still fails. A 30 pF gate must
also be pulled from vdd to about 0.47 V at enable by M5's 100 uA (more than
200 ns) and then settles through M6's 2.1 kohm (1/gm, about 65 ns), while the
startup row allows 20 ns. A diode beside XM10 dilutes XM10's noise, but it
does not sit under the replica pair, so its drain is not at the tail's drain
voltage and the tail current falls below the 2.6 mA of tail_current at the
slow corner. The resistor of any RC filter adds its own noise, sqrt(4kT/R)
over 2 pi fm C at the gate, so the capacitor cannot be much smaller.

## 4 Fix

A fix inside tail_bias alone does not reach the fast corner's 133 pA/rtHz
with the start-up and tail current rows held. It needs one of these:

- a larger reference under the replica pair in vco_core (a lower ratio than
  12 to 1, with more area against flicker noise), with M8 scaled to match
- a filter between nbias and ngate, which are separate pins of vco_core and
  tied together in the macro, with the tail loop's margin checked in
  bias_loops and a start-up path that keeps the startup row
- a smaller df/dV at the corner's swing, where the Groszkowski part rises
  steeply with the swing
