# hold_settle, attempt 3 of 3

| Item | Record |
|---|---|
| Row | hold_settle: tune_hold brings vctrl within 2 mV of vdd/2 within 10 ns of en (hold.settle_ns, at most 10 ns) |
| Change | The varactor's gate-bias divider four times stiffer (1.04 kohm over 0.52 kohm) and its filter bypassed while hold is high, so the gates settle through 2 kohm into 2.5 pF |
| Figure | settle_ns 53 ns at tt; vctrl overshoots to 0.65 V about 25 ns after en and is 17 mV above vdd/2 when hold falls |
| Run | `signoff sim signoff/impetus_lo.toml hold --corner tt` on the tree of commit ecfb223 (doc/notes/tune_hold-settling.md, Section 6) |
| Outcome | Missed |

## Why this design cannot meet the row

vctrl drives the wells of the varactor, whose gates are AC-coupled to the tank
and biased from vdd/3 through the filtered divider. After sleep the gates start
from vdd and must slew, and their gate-to-well capacitance couples the slew into
vctrl. With an ideal vdd/2 source behind a resistor in place of tune_hold, run
at tt with the varactor enabled at en, vctrl settles in 143 ns through
10 kohm, 72 ns through 1 kohm and still 23 ns through 100 ohm, which would cost
about 3 mA in a divider (doc/notes/tune_hold-settling.md, Section 5). No
tune_hold that draws tens of microamperes can therefore settle vctrl within
10 ns while the gates slew. Meeting the row would need a varactor whose gate
bias already sits at its working value when en rises, that is a change of the
drawn varactor's bias scheme and of its sleep state. The locked rows that the
settling serves are met at every corner: the count row on the whole circuit,
whose first window is counted while vctrl settles, and the calibration rows.
