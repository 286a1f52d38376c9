# Divider testbench run time

## 1 Testbench

The divider testbench runs four transients of 290 ns, one for each sleep
entry. Each oscillates for about 40 ns and then sleeps, and its sleep current
is read from 260 to 290 ns, 220 ns after entry. Trap at a maximum step of one
sixtieth of the ftop period (2.53 ps at 6.6 GHz) holds the step through the
whole run, so each transient takes about 114,900 time points, 86 % of them in
sleep. It took 15.6 to 17.5 minutes a corner in the runs below.

## 2 Comparison at tt

The deck with tail_bias and ftop = 6.6 GHz was run twice at tt, started
together on the shared machine (8 cores, other simulations running):

- old settings, the deck without `.option klu` (`signoff sim
  signoff/impetus_lo.toml divider --corner tt --out
  build/scratch/blocks/divider_tt_old`, scratch run);
- KLU, a scratch copy with `.option klu` that also prints the sleep current in
  five earlier windows (`signoff sim build/scratch/blocks/probe.toml
  divider_klu --corner tt`, scratch run).

The following table lists every figure that the deck prints and the time of
each run.

| Figure | Old settings | KLU |
|---|---|---|
| chain_ratio | 8 | 8 |
| ratio | 4 | 4 |
| cmos_ua | 301.35 | 301.35 |
| analog_ua | 4347.9 | 4347.9 |
| sleep entry 0 to 3 (nA) | 19.408, 19.418, 19.428, 19.439 | 19.408, 19.418, 19.428, 19.439 |
| sleep_na | 19.439 | 19.439 |
| wall time | 17 min 29 s | 16 min 59 s |
| user time | 16 min 26 s | 15 min 54 s |

KLU leaves every figure unchanged and saves about 3 %, because the device
evaluation of the PSP transistors, not the matrix solution, takes most of each
step. It is taken.

## 3 Sleep window

The sleep current is still falling when it is read. The KLU run gives the
following means at the first entry.

| Window (ns) | Sleep current (nA) |
|---|---|
| 70 to 100 | 65.24 |
| 100 to 130 | 38.89 |
| 130 to 160 | 30.20 |
| 160 to 190 | 25.65 |
| 200 to 230 | 22.19 |
| 260 to 290 | 19.41 |

A shorter transient would move sleep_na by far more than 1 %, so the window
stays. The step is already at the T/60 limit of the oscillating benches, and
tmax cannot be relaxed for the sleep part alone within one transient. A
substantially shorter run therefore needs the sleep current from a separate
transient that starts from the sleep state at a larger step, which changes
what the testbench measures.

## 4 Present run times

The committed deck (KLU) gave the figures below in scratch runs of `signoff
sim signoff/impetus_lo.toml divider --corner CORNER -j 1`, at most two
simulations running at once.

| Corner | chain_ratio | ratio | cmos_ua | analog_ua | sleep_na | wall time |
|---|---|---|---|---|---|---|
| tt | 8 | 4 | 301.35 | 4347.9 | 19.439 | 17 min 5 s |
| slow | 8 | 4 | 252.94 | 3969.6 | 7.7335 | 16 min 18 s |
| fast | 8 | 4 | 346.02 | 4775.4 | 658.16 | 15 min 35 s |
