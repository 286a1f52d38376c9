# tail_on, attempt 1 of 3

| Item | Record |
|---|---|
| Row | tail_on: VCO tail current at 90 % within 3 ns of en (bias_timing.tail_on_ns, at most 3 ns) |
| Change | First cut of tail_bias and vco_core: the tail mirrors a 300 uA NMOS diode fed from iref, with no replica of the pair under it |
| Figure | tail_on_ns 5.6 ns at slow, 4.5 ns at tt, 3.9 ns at fast (schematic core) |
| Run | bias_timing in the sign-off run of commit f2b18d6 |
| Outcome | Missed at every corner. The diode itself reaches its current in about 2 ns, but nbias carries the gates of the 480 um tail and of its reference, about 1 pF, which the mirrored current charges. The same cell let the tail current spread from 2.40 to 4.31 mA over the corners (DR-17), so it was replaced |
