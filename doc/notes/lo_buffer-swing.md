# lo_buffer: first cut short of swing

## 1 Failure

The first cut used an 8 um pair, 240 ohm rppd loads, a 1 um / 0.3 um diode
mirrored 50 times, and a gate bias at 0.83 vdd. The buffer testbench
(`signoff sim signoff/impetus_lo.toml buffer --corner tt`) gave the figures
below, and the 400 mV row was missed.

| Corner | swing_mv | buffer_ma |
|---|---|---|
| tt, -40 C | 348 | 1.89 |
| tt, 85 C | 306 | 1.85 |

## 2 Cause

The tail had 0.16 V at tt and 0.07 V at the slow corner, because the pair at
0.13 um needs about 0.84 V of Vgs at 1.25 mA. The mirror also lost current
because its diode sat at 0.65 V of Vds while the tail sat near 0.2 V. With only
0.8 of small-signal gain from the tank, the pair never switched fully.

## 3 Fix

The gate bias was raised to 0.96 vdd, the mirror was lengthened to 0.5 um, and
a diode-connected device (M7) was placed over the reference (M4) so that M4 works
at about the Vds of the tail. The pair was widened to 10 um, which is the most
that the 10 fF input budget allows with 97 fF coupling capacitors, and the loads
were raised to 346 ohm. The slow corner then gives 495 mV at -40 C and 417 mV at
85 C.

## 4 Tail current over budget

The buffer drew 2.81 mA at tt (27 C) against its 2.5 mA budget and left 17 mV
over the 400 mV row at slow, 85 C. The diode M7 set the reference drain at the
gate voltage less one Vgs, which is below the tail at tt and fast, so the tail
ran 12 % high there. The figures were also read at 8 to 10 ns, before the
0.6 pF mirror gate had charged from 50 uA, so they understated the current.
The testbench now reads them at 18 to 20 ns.

M7 is now a replica of the pair (0.4 um, 1/25 of M1 at 50 uA) with its gate on
vb, so M4 works at the tail voltage. The mirror was cut to 46 fingers, because
the tail draws more than its DC ratio while the pair switches.

The following attempts were run at slow, 85 C with the 18 to 20 ns window
(original cell: 420.9 mV, 2.26 mA).

| Attempt | swing_mv | Note |
|---|---|---|
| Replica M7, 50 fingers | 428.3 | tt 2.72 mA |
| Mirror doubled to 300 um, 6 um reference | 428.1 | tail current unchanged |
| Loads raised to 400 ohm (l = 2.9 um) | 425.7 | output pole too low |
| 54 fingers | 428.5 | tail at 0.10 V, no more current |
| 56 fingers, loads 320 ohm | 424.4 | |
| div_cml clock capacitors 38 fF to 19 fF | 440.1 | div_cml stops dividing at fast, 85 C (ratio 1.00) |
| Replica M7, 46 fingers (kept) | 427.9 | tt 2.54 mA |

At slow, 85 C the tail sits near 0.10 V, because the pair needs about 0.93 V of
Vgs under the 1.03 V gate bias. More tail current therefore buys no swing, and
the 10 fF input budget stops a wider pair. The output pole (about 76 fF and
290 ohm a side, half of it from div_cml) limits a larger load resistor.

## 5 Result

The buffer testbench gives the figures below (`signoff sim
signoff/impetus_lo.toml buffer --corner CORNER`, 18 to 20 ns).

| Corner | swing_mv | buffer_ma |
|---|---|---|
| slow, -40 C | 505.6 | 2.68 |
| slow, 85 C | 427.9 | 2.50 |
| tt, -40 C | 490.3 | 2.51 |
| tt, 27 C | 458.9 | 2.54 |
| tt, 85 C | 425.4 | 2.58 |
| fast, -40 C | 469.0 | 2.53 |
| fast, 85 C | 407.3 | 2.57 |

The margin on the row is 28 mV, short of 30 mV. A further gain needs a
smaller clock input on div_cml that still divides at fast, 85 C, or more gate
drive than the input budget allows.

## 6 RF card on the buffer pair

These figures were taken with the buffer pair on the kit's plain MOS card. The
pair now runs the RF card (rfmode = 1) and div_cml has 655 ohm loads
(doc/notes/crossings-divider.md). A scratch run of the buffer bench at the
slow corner then gave 497.7 mV at -40 C and 421.4 mV at 85 C, about 11 mV of
the loss being the card's gate resistance. The datasheet gives the figures of
the sign-off run.

## 7 Bias from tail_bias

The buffer testbench now biases lo_buffer through tail_bias, which delivers
42.6 uA instead of 50 uA at slow, 85 C. The buffer then draws 2.13 mA and gives
410.2 mV at 85 C and 489.3 mV at -40 C, so the row holds by 10.2 mV (scratch
run `signoff sim signoff/impetus_lo.toml buffer --corner slow --at
temp=-40,85`, doc/notes/dr-33-block-bias.md).

## 8 Crossings on tail_bias

With the buffer biased from tail_bias, `make crossings` (doc/crossings.md)
gives 391.5 mV at ff, 1.08 V, 85 C and 395.3 mV at ss, 1.08 V, 85 C with bcs
passives, against 400 mV, while the slow corner at 85 C holds at 410.2 mV. A
tail mirror of 50 instead of 46 unit fingers (8.7 % more current) raised the
swing at slow, 85 C from 410.2 to 412.5 mV and at ff, 1.08 V, 85 C from
391.5 to 393.1 mV only
(`signoff sim -j 1 crossings/impetus_lo_crossings.toml buffer --corner C
--samples 0`, scratch runs), so the hot buffer is limited by its gain at
5.6 GHz into 40 fF and div_cml rather than by its tail. The mirror was left at
46 fingers, and both crossings stand in signoff/pending. A mend needs a lower
load resistance with more tail current, or a wider pair.

## 9 Crossings mended with a replica gate bias and 500 ohm loads

At 85 C with bcs passives the pair was limited from two sides. The gate bias
was a fixed 0.95 of vdd. At ff the threshold is about 0.1 V lower, so with the
output common mode near 0.7 V the drains fell below the gate less a threshold
over much of each cycle and the pair worked in triode. More tail current only
lowered the common mode further, and a 12 um M9 (ib_buf 50 % larger) took
ff_hot_low from 391.5 down to 383.7 mV. At ss the tail sits in triode near
0.13 V, and the pair, at about 110 uA per um, is velocity saturated, so its gm
hardly grows with current. The swing is then gm times a load that is 9 % low
with bcs passives. The output pole that had set the 346 ohm load was not the
limit.

The loads were raised to 500 ohm (rppd, l = 3.6 um), and vb now comes from a
replica of the pair. A 4.2 kohm rppd from the top switch feeds a 0.4 um
diode-connected copy of the pair (M8, 1/25 of M1) over 2.7 kohm, so vb is the
pair's own Vgs plus about 0.1 V and follows its threshold, not vdd. A clamp
(M9) pulls vb to vss in sleep, because the replica alone would leave it near a
threshold. The tail mirror and tail_bias are unchanged.

The attempts below were run on scratch copies of the buffer testbench with the
cell changed, in ngspice with the kit's corner libraries (swing_mv at 85 C).

| Attempt | ss_bcs | ff_hot_low | slow |
|---|---|---|---|
| Cell of Section 7 | 395.3 | 391.5 | 410.2 |
| ib_buf 50 % larger (M9 12 um) | 414.0 | 383.7 | 422.9 |
| vb at 0.85 vdd | 385.0 | 418.5 | 406.8 |
| Replica vb, 346 ohm loads | 390.6 | 421.3 | 409.0 |
| Replica vb, 346 ohm loads, ib_buf 50 % larger | 409.0 | 435.2 | 427.1 |
| Replica vb, 500 ohm loads (kept) | 448.1 | 444.5 | 440.4 |

The kept cell gives the figures below (`signoff sim signoff/impetus_lo.toml
buffer --corner CORNER` and `signoff sim crossings/impetus_lo_crossings.toml
buffer --corner CROSSING --samples 0`). The figures before are those of
doc/crossings.md, which scratch runs of the old cell reproduce, and at tt they
come from such a scratch run.

| Corner or crossing | -40 C before | -40 C after | 85 C before | 85 C after |
|---|---|---|---|---|
| slow (and ss_hot_low) | 489.3 | 512.9 | 410.2 | 440.4 |
| ss_bcs | 473.6 | 527.2 | 395.3 | 448.1 |
| ff_hot_low | 452.8 | 510.4 | 391.5 | 444.5 |
| tt | 476.3 | 538.4 | 416.4 | 469.7 |
| fast | 460.0 | 555.8 | 401.0 | 483.6 |

The buffer draws 2.44 mA at tt and 27 C against 2.41 mA before (scratch runs),
because the replica draws about the 45 uA of the old divider. The other
crossings at 85 C give 483.6 mV (ff_cold_high), 458.6 mV (ff_wcs), 475.3 mV
(tt_bcs) and 457.2 mV (tt_wcs). The output common mode falls to 0.53 to 0.76 V,
which div_cml does not see through its coupling capacitors. At 6.6 GHz the
swing into div_cml rose at every corner tried (slow, 85 C from 380.1 to 399.1
mV, fast, 85 C from 383.1 to 454.3 mV), and the prescaler, divider and chain
testbenches still divide by 2, 4 and 8 at tt, slow and fast.
