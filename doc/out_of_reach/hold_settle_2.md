# hold_settle, attempt 2 of 3

| Item | Record |
|---|---|
| Row | hold_settle: tune_hold brings vctrl within 2 mV of vdd/2 within 10 ns of en (hold.settle_ns, at most 10 ns) |
| Change | Divider switched at its rails, with two boost pairs of 15 kohm legs for about 5 ns after en, no switch at mid-supply; the 0.3 pF stand-in replaced by the varactor cell itself |
| Figure | not settled: vctrl 104.5 mV from vdd/2 at 52 ns at tt (107.2 mV at slow, 94.0 mV at fast); with the stand-in it settled in 7.1 ns at tt and 17.0 ns at slow |
| Run | hold testbench at tt, slow and fast, scratch runs (doc/notes/tune_hold-settling.md, Sections 3 to 5) |
| Outcome | Missed at every corner. The varactor's gate bias falls from vdd to vdd/3 after en with a time constant near 25 ns, and its 0.8 pF of gate-to-well capacitance couples that slope into vctrl |
