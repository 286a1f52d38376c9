# DR-31 Divider testbenches at the top of the VCO

## 1 Top frequency

The prescaler, divider and chain testbenches take their top frequency from one
parameter, ftop, which is the model's highest large-signal frequency plus 3 %.
It stands at 6.6 GHz. With the retrimmed bank the model's code 0 at
vtune = vdd - 0.2 V oscillates at 6.239 GHz at the fast corner, and 6.6 GHz
lies 5.8 % above it. The row top_frequency holds that figure to 6.4 GHz, 3 %
under ftop. The divider
testbench feeds cml2cmos and the TSPC stages from div_cml, so they run at
ftop / 2. The prescaler's figure at the top is ratio_top (formerly ratio_6g3).
A run at another frequency sets the parameter, for example `--at ftop=6.7e9`.

## 2 Result

The figures below come from scratch runs of `signoff sim
signoff/impetus_lo.toml BENCH --corner CORNER` on the testbenches with
tail_bias (doc/notes/dr-33-block-bias.md), edges counted. At slow and fast the
chain testbench ran its 10 fixed-seed mismatch samples, and at tt the nominal
run and the samples (`--samples 10`) were run apart. Every sample gives 8.

| Corner | ftop (GHz) | ratio_4g5 | ratio_top | div_ma | divider ratio | chain_ratio | chain ratio, 10 samples |
|---|---|---|---|---|---|---|---|
| tt | 6.6 | 2 | 2 | 1.57 | 4 | 8 | 8 |
| slow | 6.6 | 2 | 2 | 1.25 | 4 | 8 | 8 |
| fast | 6.6 | 2 | 2 | 1.81 | 4 | 8 | 8 |
| slow | 6.7 | 2 | 2 | 1.25 | not run | not run | 8 |
| fast | 6.7 | 2 | 2 | 1.81 | not run | not run | 8 |

No block needed a change for 6.6 or 6.7 GHz. With counting from 11 ns the
prescaler gave 1.875 at slow and 6.7 GHz, a start-up effect described in
doc/notes/dr-33-block-bias.md.

At the crossings ff_hot_low, ss_hot_low and ss_bcs (`signoff sim
crossings/impetus_lo_crossings.toml prescaler --corner C`, scratch runs) the
prescaler gives 2 at 4.5 and 6.6 GHz. The chain testbench without mismatch
gives 8 at ff_hot_low and ss_hot_low, with its last counted edge at 27.6 and
31.8 ns of its 40 ns window.
