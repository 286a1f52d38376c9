# Groszkowski term on the whole fundamental

## Failure

The model stood 0.27 to 0.40 % above the whole macro's first window and 0.64 %
above the free-running tank at code 0 at the fast corner, with no count to
spare in the count row at fast.

## Cause

The Groszkowski term divided the core current's harmonics by the magnitude of
its whole fundamental. Most of that fundamental charges the pairs' capacitance,
and only its part in phase with the tank voltage supplies the tank's loss, which
is the current the theory divides by. The whole fundamental is 1.5 to 2.4 times
the in-phase part, so the term came out 3 to 7 times too small. Every code was
also driven at code 8's swing, while the swing runs from about 670 mV at code 15
to 800 mV at code 0 at the fast corner, and the harmonics grow quickly with the
swing once the pairs reach triode.

## Fix

python/impetus_lo/model/frequency.py divides the harmonics by the in-phase
fundamental (harmonic_ratios), and each code finds its own swing from driven
trials at that code (swings): two trials at 0.60 and 0.80 V, stepped outward by
0.15 V until the net conductance changes sign, then one run at the swing. The
driven decks run KLU and save only the tank and the block ammeters, which gave
the same waveforms as the default solver to 1e-9 relative in a scratch run.

At the fast corner (`signoff sim signoff/impetus_lo.toml agreement --corner
fast`, scratch run on the retrimmed bank) the Groszkowski term is -0.41,
-0.23 and -0.14 % at codes 0, 8 and 15 (it was -0.05 % at code 8), the model's
swings lie within 4 mV of the transients' and the model agrees with the
free-running transients within 0.05 % at every code (0.64 % before).
