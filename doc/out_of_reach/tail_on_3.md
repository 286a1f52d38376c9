# tail_on, attempt 3 of 3

| Item | Record |
|---|---|
| Row | tail_on: VCO tail current at 90 % within 3 ns of en (bias_timing.tail_on_ns, at most 3 ns) |
| Change | PMOS mirror of tail_bias doubled to 100 uA, extracted vco_core |
| Figure | tail_on_ns 19.0 ns at slow, 8.1 ns at tt, 8.3 ns at fast |
| Run | `signoff sim signoff/impetus_lo.toml bias_timing --corner C` for C in slow, tt, fast on the tree of commit ecfb223 (doc/notes/dr-8-tail-timing.md, Section 1) |
| Outcome | Missed at every corner |

## Why this design cannot meet the row

The tail's reference works under a replica of the pair whose gates sit on the
tank, so the tail carries its full current only once the tank common mode has
settled. That common mode is set by the PMOS gate bias loop through the 41 kohm
shift divider (DR-16), which a 20 uA sink discharges from vdd after sleep. Its
settling takes about 8 ns at tt and 19 ns at slow whatever the mirror current,
so a boost of the tail gate alone cannot bring the tail to 90 % within 3 ns.
Meeting 3 ns would need a faster common-mode loop, which DR-18's margin and the
shift's tracking of the PMOS threshold (DR-16) rule out with this core, or a
reference that no longer follows the tail's drain voltage, which brings back the
spread of DR-17. The row was derived from the plan's start-up budget, and the
locked start-up row that it serves (startup, at most 20 ns) is met at every
corner on the whole circuit.
