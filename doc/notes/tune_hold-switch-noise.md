# tune_hold: switch noise at mid-supply

## 1 Failure

After done, the transmission gate MN15 and MP15 passes vtune to vctrl, and the
noise bench takes vctrl's noise at 1 MHz as an FM term of the estimate. At the
slow corner the switch of 16 um NMOS and 32 um PMOS gave 9.16 nV/rtHz against
2.54 at tt and 1.59 at fast, and the tune term was 22.6 % of the slow estimate
(`signoff sim signoff/impetus_lo.toml noise --corner CORNER`, vtune 0.547,
0.607 and 0.619 V).

## 2 Cause

The switch carries no DC current, so vctrl sees the thermal noise of its
channel conductance. At ss, 1.08 V and -40 C each device has about 0.54 V of
gate drive at mid-supply, and the body effect raises both thresholds (the
NMOS source sits 0.54 V above the substrate, the PMOS source 0.54 V below its
well). Both devices are in weak inversion there, and the gate is about 6.5 kohm.
The NMOS carries the low side of mid-supply and the PMOS the high side, so the
noise peaks where they cross, near 0.56 V.

The kit has no low-voltage MOS with a lower threshold (sg13_lv and sg13_hv
only), and no gate can be driven beyond the rails, so the switch was widened.
A PMOS with its well on vctrl was also tried. It would remove the PMOS body
effect, but its well diodes are forward biased whenever vtune sits away from
the held vctrl, so it was not kept.

## 3 Fix

MN15 and MP15 are now 64 um each, in fingers of 4 um. The table below gives
vctrl's noise at 1 MHz in nV/rtHz from a scratch .noise run of tune_hold alone
(vtune an ideal source, 1 pF on vctrl), which reproduces the noise bench's
tune_noise_nv to 0.1 % at the same vtune. The peak is the largest value
between 0.50 and 0.63 V at the slow corner.

| Switch | slow, vdd/2 | slow, peak | tt, vdd/2 | fast, vdd/2 |
|---|---|---|---|---|
| NMOS 16u, PMOS 32u (before) | 8.51 | 9.66 | 2.50 | 1.68 |
| NMOS 64u, PMOS 32u | 4.49 | 6.62 | 1.40 | 0.94 |
| NMOS 64u, PMOS 48u | | 6.33 | | |
| NMOS 64u, PMOS 64u (kept) | 4.42 | 5.82 | 1.35 | 0.91 |
| NMOS 64u, PMOS 128u | | 4.68 | | |
| NMOS 16u, PMOS 32u, well on vctrl | 5.57 | | 2.17 | 1.54 |

The wider switch adds about 42 fF on vctrl with the switch open (88 to
130 fF for the whole cell at tt, varactor excluded), against about 0.8 pF of
the varactor. The hold bench (`signoff sim signoff/impetus_lo.toml hold
--corner CORNER`) is unchanged within 0.2 mV.

| Corner | settle_ns before | settle_ns after | residual_mv before | residual_mv after |
|---|---|---|---|---|
| tt | 53.01 | 53.01 | 17.06 | 17.18 |
| slow | 53.00 | 53.01 | 22.09 | 22.12 |
| fast | 53.00 | 53.01 | 12.95 | 13.11 |

The varactor's reach does not depend on the switch, because the tuning bench
drives vctrl through 1 kohm, and reach_up and reach_down read 1.5123 and
1.3125 steps at tt and 1.2723 and 1.0881 at slow, as in the datasheet
(`signoff sim signoff/impetus_lo.toml tuning --corner CORNER --samples 0`).

## 4 Result

The noise bench was revised between the two runs: it now takes its operating
point from free-running oscillations at 5.5 GHz (DR-39), which moved vtune.
Both switches are therefore also given at each run's vtune from the scratch
deck.

| Corner | vtune (V) | Before (nV/rtHz) | After (nV/rtHz) | Source |
|---|---|---|---|---|
| slow | 0.547 | 9.16 | 4.90 | before: noise bench, after: scratch |
| slow | 0.495 | 4.73 | 2.37 | before: scratch, after: noise bench |
| tt | 0.607 | 2.54 | 1.39 | before: noise bench, after: scratch |
| tt | 0.581 | 2.37 | 1.24 | before: scratch, after: noise bench |
| fast | 0.619 | 1.59 | 0.84 | before: noise bench, after: scratch |
| fast | 0.674 | 1.71 | 0.94 | before: scratch, after: noise bench |

In the revised bench the tune term is 4.05 % of the slow estimate, 0.82 % at
tt and 0.34 % at fast (`signoff sim signoff/impetus_lo.toml noise --corner
CORNER`).
