# Calibration transient step

## Failure

The calibration transient (1.55 us of the whole macro with lo_cal in d_cosim,
trap at 2.8 ps) was the longest run of CI at about an hour, against the 30
minutes that CI aims at.

## Fix

benches/calibration.py runs trap at 4 ps with KLU. 4 ps is a forty-seventh of
the code-8 period at tt and a forty-second of code 1's at the fast corner.
Trap's phase error grows as (omega h)^2 / 12, about 0.15 % at 4 ps against
0.07 % at 2.8 ps, so the step is not coarsened further: at 4.5 ps the final
frequency would move by more than the 0.1 % allowed below. The whole bench
keeps 2.8 ps (DR-3), with KLU, which gave the same figures to the last printed
digit at tt (start-up 9.981 ns, swing 692.6 mV, window 5.28889 GHz, count 212)
and no measurable saving (26 min 46 s against 26 min 19 s wall, 40.8 against
39.8 min of CPU for its two runs, machine shared with other runs).

## Comparison

Both runs were made at tt on the same tree (commit c6b6456 with the bench
changes of this note), started together on a machine shared with other runs:
`signoff sim signoff/impetus_lo.toml calibration --corner tt` for the new
settings, and the same bench at the old settings from a scratch configuration.

| Figure | trap 2.8 ps, default solver | trap 4 ps, KLU |
|---|---|---|
| code sequence (trials) | 8, 12, 10, 9, final 8 | 8, 12, 10, 9, final 8 |
| first code change (ns) | 414.6 | 413.4 |
| settle_us | 1.4541 | 1.4541 |
| f_final_ghz | 5.28890 | 5.28499 (-0.074 %) |
| residual_steps | 0.1203 | 0.1627 |
| last_count | 208 | 209 |
| CPU time (min) | 60.1 | 44.5 |
| wall time (min) | 70.4 | 53.9 |

The code sequence and the done time are the same, the code changes lie within
2 ns of each other, well inside one reference period, and the final frequency
moves by 0.074 %, inside the 0.1 % allowed.
