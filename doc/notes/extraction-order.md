# Order of the extracted capacitors

## Failure

Two clean-clone runs of .ci/run, on commits 91927a6 and d15252f, differ in no
file that the step_check, search, agreement and noise benches read, yet their
figures differed in the fourth digit: step_accuracy 0.044895 and 0.045158 %,
search_residual at fast 0.5656 and 0.5647 steps, model_agreement at slow 0.0809
and 0.0799 %, tail_slope_agreement at slow 0.496 and 0.467 dB. The whole
bench's figures were the same in both. The three extracted netlists of the two
runs held the same capacitors with the same values, but Magic had listed them,
and the two nodes of each, in another order. The order of the elements sets
the order of the simulator's matrix, and its rounding moves a transient's
frequency by a few parts in a million.

## Fix

layout/extract.py writes the capacitors that it keeps with their two nodes
sorted, the lines sorted and numbered afresh, so two extractions of one layout
give the same file (a pytest case feeds one set of capacitors in two orders).
On commit 953f0bd, two clean clones that each drew and extracted the cells
gave the same three netlists byte for byte and the same step_accuracy,
0.044823 %, from `signoff sim signoff/impetus_lo.toml step_check --corner tt`.
