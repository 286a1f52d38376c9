# hold_settle, attempt 1 of 3

| Item | Record |
|---|---|
| Row | hold_settle: tune_hold brings vctrl within 2 mV of vdd/2 within 10 ns of en (hold.settle_ns, at most 10 ns) |
| Change | First cut of tune_hold: a 2 x 20 kohm divider with transmission gates from its midpoint and from vtune to vctrl, no boost, 0.3 pF stand-in for the varactor |
| Figure | settle_ns 17.3 ns at tt |
| Run | hold testbench, scratch run at tt (doc/notes/tune_hold-settling.md, Section 2) |
| Outcome | Missed. The divider's Thevenin resistance of 10 kohm into the load gives 3 ns, and 2 mV of 0.6 V takes 5.7 time constants |
