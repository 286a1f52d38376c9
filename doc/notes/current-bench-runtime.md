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

## 5 Sleep run settings

The sleep deck holds a static state in which only the ref_clk edges move, and
those edges are breakpoints of the pulse source. The run now takes KLU
(`.option klu`) and a maximum step of 1 ns instead of the default solver at
50 ps. KLU is used for transients only, because it breaks .noise. The sleep row
is judged at 85 C alone, so the 27 C run leaves sleep out, as the hot run
leaves out the active part.

The comparison below was made at tt and 85 C with the same netlists, each with
`signoff sim signoff/impetus_lo.toml current --corner tt --at temp=85` (scratch
runs). The times include the bench's set-up, on a machine shared with other
runs at a load of 10 to 40 on 8 cores.

| Settings | sleep_ua | Wall time | CPU time |
|---|---|---|---|
| default solver, 50 ps maximum step | 0.7969 | 17 min 52 s | 16 min 34 s |
| KLU, 1 ns maximum step | 0.7979 | 4 min 26 s | 4 min 12 s |

The figure moves by 0.13 %.

## 6 Logic run settings

The counting run of lo_cal as kit cells (120 ns) takes KLU and a 50 ps maximum
step, which give the counting figure of the default solver at 10 ps, as the
comparison below shows. It was made with the kit-cell deck of
benches/current.py at tt and 27 C with the divided clock at 666 MHz (scratch
decks, machine shared as above).

| Settings | logic_ma | Transient timepoints | Wall time |
|---|---|---|---|
| default solver, 10 ps maximum step | 0.7873 | 13,042 | 42.0 min |
| KLU, 50 ps maximum step | 0.7870 | not recorded | 14.8 min |
| KLU, 200 ps maximum step | 0.7938 | 2,725 | 12.5 min |

A longer step saves little, because the step is set by the logic's switching
at every divided-clock edge rather than by the limit. A Newton iteration of the
197 kit cells takes about 41 ms, so a whole search at the real reference is
estimated at about 2 hours of CPU time from the 120 ns runs, well beyond the
60 minutes that the bench is given.

## 7 Current after done

A kit-cell run through a whole search at the real reference was estimated at
about two hours of CPU time, too long even outside the session that built it, so
the current after done is taken differently. benches/after_done.py, a bench
that no row uses and CI leaves out (`make after-done`), runs lo_cal as kit cells
with ref_clk at 500 MHz until 200 ns, so that the search ends after about
160 ns on a code of its own, and at 50 MHz after that. The divided clock runs at
the analog run's frequency throughout. After done no register toggles whatever
the code, and the supply current is averaged over 220 to 320 ns at a 200 ps
maximum step, which read the counting current 0.9 % high in the comparison of
section 6.

At tt (scratch run on commit d5e958b, 42 minutes) lo_cal draws 0.714 mA after
done at 661 MHz, against 0.787 mA while counting. The rest is the divided clock
on the clock pins of its domain. The current bench itself prints the active
current only, as before.
