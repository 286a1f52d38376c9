# tail_on, attempt 2 of 3

| Item | Record |
|---|---|
| Row | tail_on: VCO tail current at 90 % within 3 ns of en (bias_timing.tail_on_ns, at most 3 ns) |
| Change | The tail's reference transistor works under a replica of the pair, at the tail's own drain voltage (DR-17); iref mirror degenerated; PMOS mirror 1 um long at 50 uA |
| Figure | tail_on_ns 11.8 ns at tt |
| Run | `signoff sim signoff/impetus_lo.toml bias_timing --corner tt` on the cells before the PMOS mirror current was doubled, a scratch run whose folder was not kept; its figure is recorded in doc/notes/dr-8-tail-timing.md, Section 2, at commit ecfb223 |
| Outcome | Missed. The reference now draws its full current only once the tank common mode has come up under the replica, and the 1 um PMOS mirror charges nbias with 50 uA |
