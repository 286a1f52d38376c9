# lo_cal: registers unknown after a low start of en

## 1 Failure

In the first d_cosim smoke run (tests/cases/cosim_smoke.sp, en low from 0 and
rising at 20 ns) done never rose, and count stayed at 0 to the end of the 1.6 us
run. The reference-domain window signal stayed unknown for the whole run, while
the divided-clock domain had been cleared.

## 2 Cause

Icarus in d_cosim starts with the input already at its first value, so an input
that is low at time 0 gives no falling edge. The asynchronous clears, which
trigger on the falling edge of en, never ran. The divided-clock synchroniser was
cleared only because div_clk was already running and its flops test en as a
level on each clock. The reference domain has no clock while en is low, so its
synchroniser shifted in ones from the unknown state and released a domain that
had never been reset. Silicon is not affected, because the clear pins are
level-sensitive.

## 3 Fix

The smoke deck holds en at vddd/2 for the first nanosecond and then drives it
low, so that Icarus sees en fall from unknown to 0 and clears every register.
Any bench that runs lo_cal in d_cosim must give en such a falling edge before
its first rise. The directed Icarus testbench does the same by leaving en
unknown until 1 ns.
