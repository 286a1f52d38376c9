# Current bench too long for CI

## 1 Failure

The first current bench ran the whole macro with lo_cal as 189 kit cells through
a 120 ns oscillating transient at a maximum step of 2.7 ps. In the sign-off run
at commit f2b18d6 it gave active_current = 10.30 mA at tt, met, but took about
65 minutes, which made the whole CI run 67.5 minutes against an aim of 30.

## 2 Cause

About 1,500 PSP transistors of the logic were evaluated at every step that the
5.3 GHz tank needs, although the logic switches only at the divided clock.

## 3 Fix

The bench (benches/current.py) now adds two runs: the analog blocks and the code
drivers while counting, with lo_cal as RTL in d_cosim, and lo_cal alone as kit
cells, clocked at the divided-clock frequency that the first run measured, at a
10 ps step. Sleep still runs the whole macro with the logic as kit cells, from
the settled sleep state, and hot runs leave the active part out because the
active row is judged at 27 C alone.

## 4 Result

On the final commit the split bench gives 10.04 mA at tt (9.25 mA analog and
drivers, 0.79 mA logic at 666 MHz), within 3 % of the 10.30 mA of the combined
run, in 26 minutes for both temperatures instead of about 65.
