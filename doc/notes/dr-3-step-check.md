# DR-3 Transient step limit at code 8

## 1 Result

The step_check testbench runs the code-8 tank with the varactor at vdd/2 twice
in one deck, with trap at a maximum step of 3.1 ps (T/60) and 1.55 ps (T/120).
Each run lasts 40 ns, and the frequency is the mean over whole periods between
the rising zero crossings of v(tank_p) - v(tank_n) from 20 ns to 40 ns. The two
frequencies must agree within 0.1 %.

The following table lists the figures at tt.

| Figure | tt |
|---|---|
| f_t60_ghz | 5.3221 |
| f_t120_ghz | 5.3256 |
| step_error_pct | 0.065 |

## 2 Assessment

Trap at T/60 reads 0.065 % low against T/120, inside the 0.1 % bound, so the
oscillating testbenches keep trap at a sixtieth of the fastest period.
