# Divider chain at the crossings

## 1 Failure

`make crossings` on commit 26b0194 found two blocks that stop working outside
the locked corners, and a third item waited on the second.

- At ss, 1.08 V, 85 C (ss_hot_low) and at ss, 1.08 V, -40 C with bcs passives
  (ss_bcs), cml2cmos reached only 0.86 V and 0.64 V at 3.15 GHz, and the first
  div_tspc did not toggle, so the chain gave no div8. The locked slow corner,
  with wcs passives, divided by 8.
- At ff, 1.08 V, 85 C (ff_hot_low), div_cml divided 4.5 GHz by 1.375 instead of
  2. The extracted VCO's lowest frequency there is 4.81 GHz.
- With the RF card on the buffer pair, the same fault showed at the locked fast
  corner (1.875, clean-clone run of commit b4364ed), so the pair had been left
  on the plain card.

## 2 Cause

### 2.1 cml2cmos

The divider bench on the first cut at ss_hot_low (scratch run `signoff sim
build/scratch/chain.toml divider --corner ss_hot_low`) found no div8 edge. A
probed copy of the chain deck at the same corner showed every converter node
still moving when the next edge arrived. The div_cml output swung 0.70 to
1.00 V, the converter's tail sat at 0.13 V, amp slewed at about 7 V/ns between
0.15 and 0.88 V, and out swung 0 to 0.90 V as a near sine. From an ideal
rail-to-rail clock with 40 ps edges, both div_tspc stages divide 3.15 GHz at
ss_hot_low and ss_bcs and 3.75 GHz at ss_hot_low, so the dividers themselves
were not at fault.

### 2.2 div_cml

The clock devices are biased from the diode M15 and driven through 38 fF onto
about as much gate capacitance. At ff_hot_low each clock node therefore swings
only 0.23 V peak to peak (0.46 V at lo_p) and stays above 0.5 V, so both tails
conduct through the whole period. The loop then divides only by injection, in
a band around twice the frequency at which its two half-open latches ring.
Below that band the balanced state is stable. In the noiseless transient the
outputs stay within 15 mV of each other, and only the load imbalance shows, at
the input frequency. With 500 ohm loads (456 ohm at bcs) the latch gain was too
low to leave that state below about 5 GHz at ff_hot_low and 4.5 GHz at fast.
The RF card's gate resistance takes about 11 mV off the buffer's swing at slow,
85 C, and it moved the fast corner's edge above 4.5 GHz.

## 3 Attempts on div_cml

The changes below were compared in plain ngspice on a copy of the prescaler
deck with the kit header of each corner, sweeping the input from 3.0 to 7.5 GHz
and counting edges over 10 ns (scratch decks, not kept). The table gives the
lowest frequency divided by 2 at ff_hot_low and the highest at ss_hot_low, the
two ends that bind.

| Change to div_cml | ff_hot_low, lowest | ss_hot_low, highest | Result |
|---|---|---|---|
| None (first cut) | 5.0 GHz | 7.0 GHz | balanced state at 4.0 GHz and below |
| Clock capacitors 38 to 73 fF | 3.5 GHz | 6.3 GHz | deeper clock swing, slower latches |
| Clock devices 9 to 5 fingers | none | not run | balanced state at every input |
| M15 1.5 or 2 um, tails biased lower | none | none | balanced state at both corners |
| Hold pairs 16 to 10 um, 73 fF | none | below 6.3 GHz | the latches no longer hold |
| Loads 500 to 550 ohm | 4.0 GHz | 7.0 GHz (7.5 not run) | more gain leaves the balanced state |
| Loads 605 ohm | 4.0 GHz | 7.5 GHz | rings freely below 4 GHz (1.5 at 3 GHz) |
| Loads 605 ohm, clock capacitors 54 fF | 3.0 GHz | 7.5 GHz | 5 mV less buffer swing at slow, 85 C |
| Loads 655 ohm, RF card on the buffer pair (kept) | 3.0 GHz | 7.5 GHz | |

The loads are now 655 ohm at tt (l = 4.8 um), and R1 is 1 % longer than R2.
The larger loads give the latches the gain to leave the balanced state at the
fast corners, and they also speed the latches up at ss_hot_low, because the
same tail current then switches a larger swing. The clock capacitors stay at
38 fF, so the buffer sees no more load, and the cell's current is unchanged.

## 4 Fix of cml2cmos

The tail was doubled to 32 um (400 uA at tt, sixteen times the 25 uA diode),
and the input pair and the mirror load were widened with it, from 2 to 4 um and
from 4 to 8 um. The doubled current slews amp within half a period at
ss_hot_low, and out then reaches both rails there. The probed chain deck
divides 7.0 GHz by 8 at ss_hot_low, ss_bcs, slow and ff_hot_low. At 7.5 GHz
(3.75 GHz into the converter, out from 0.10 to 1.10 V) the first div_tspc
misses edges at ss_hot_low, which sets the margin above 6.3 GHz.

## 5 Result

The buffer pair now runs the kit's RF card (rfmode = 1, DR-26). The figures
below come from scratch runs of `signoff sim build/scratch/chain.toml BENCH
--corner CORNER`, where build/scratch/chain.toml includes
crossings/impetus_lo_crossings.toml. The chain bench runs its 10 mismatch
samples at every corner, and every sample gives 8.

| Corner | ratio_4g5 | ratio_6g3 | div_ma | divider ratio | chain_ratio | chain ratio, 10 samples |
|---|---|---|---|---|---|---|
| tt | 2 | 2 | 1.68 | 4 | 8 | 8 |
| slow | 2 | 2 | 1.42 | 4 | 8 | 8 |
| fast | 2 | 2 | 1.85 | 4 | 8 | 8 |
| ss_hot_low | 2 | 2 | 1.40 | 4 | 8 | 8 |
| ss_bcs | 2 | 2 | 1.46 | 4 | 8 | 8 |
| ff_hot_low | 2 | 2 | 1.61 | 4 | 8 | 8 |

At the other crossings (ff_cold_high, ff_wcs, tt_wcs and tt_bcs) the prescaler
bench gives 2 at both inputs and the chain bench 8 in all 10 samples. The
buffer bench at the slow corner gives 497.7 mV at -40 C and 421.4 mV at 85 C,
against 509.9 and 431.5 mV on the plain card. The RF card costs about 11 mV of
that at 85 C.

The supply currents of the divider bench at tt are compared below with the
same bench on the first cut (buffer, div_cml, cml2cmos and both div_tspc
stages, while dividing).

| Supply | First cut | Now |
|---|---|---|
| vdd (mA) | 4.477 | 4.588 |
| vddd (uA) | 284.8 | 289.7 |

The current bench at tt (scratch run `signoff sim build/scratch/chain.toml
current --corner tt`) gives 9.77 mA active (8.97 mA analog and drivers, 0.80 mA
logic at 669 MHz) against 9.62 mA in the clean-clone run of commit 2961aae. The
wider converter tail leaks more in sleep. The same run gives 0.791 uA of sleep
current at 85 C against 0.712 uA. The chain alone, with en low, draws 162 nA at
tt and 85 C against 97 nA before, and 658 nA at the fast corner against 424 nA
(operating points of a scratch sleep deck).

## 6 Bench artefact

The crossings table of commit 26b0194 also showed the chain missing at
ff_hot_low. That came from the 30 ns window of the chain deck, because div_cml
starts without reset and took 22 ns there. With the window at 40 ns it divides
by 8.
