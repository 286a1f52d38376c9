# tune_hold settling within 10 ns

## 1 Requirement

vctrl must come within 2 mV of vdd/2 within 10 ns of en, with 0.3 pF and 5 fF of
wiring on vctrl. The divider is 2 x 20 kohm (30 uA), so its Thevenin resistance
alone is 10 kohm and its time constant into the load is 3 ns. From vss, 2 mV of
0.6 V takes 5.7 time constants, about 17 ns.

## 2 Attempts

The following attempts were run in the hold testbench (scratch copies of the
deck and cell, one corner per run).

| Attempt | Result | Cause |
|---|---|---|
| Divider with transmission gates from its midpoint and from vtune to vctrl, no boost | settle 17.3 ns at tt | divider time constant alone |
| Same, with a 4 kohm boost divider switched at the rails for 6 ns | 17 mV dip when the boost ended, settle 17 ns at tt | the PMOS rail switch opened one gate delay before the NMOS, so the lower leg alone pulled vctrl down |
| Boost divider with its own midpoint, joined to vctrl through a transmission gate | 49.6 ns at slow, 10.4 ns at tt | gates at mid-supply are in weak inversion at 1.08 V and -40 C (several kohm even at 16 um and 32 um) |
| Present cell (below) | 7.1 ns at tt, 8.3 ns at fast, 17.0 ns at slow | see Section 4 |

## 3 Present design

No switch sits at mid-supply on the hold path. The divider connects to vctrl
directly and is switched at its rails by active (en and hold). Two boost pairs
of 15 kohm legs are added for about 5 ns after active rises. Pair a opens its
PMOS first and pair b its NMOS first, so their imbalance charges cancel, and
dummy drains balance the charge that the leg ends return to vctrl. vtune still
passes through a transmission gate. The divider therefore draws current only
while vctrl is held, which is a change from a divider that runs whenever en is
high.

## 4 Open point

At the slow corner the boost settles 2 to 3 mV below vdd/2, because the 3 um
PMOS rail switches are weaker there than the 1.2 um NMOS switches. The pulse is
also longer when cold (about 8 ns), and its end leaves a 5 mV step that the
10 kohm divider removes in about 5 ns. The slow corner settles in 17.0 ns. The
next attempt will balance the leg switch resistance at the slow corner and
shorten the pulse there.
