# lo_cal testbench: $isunknown on a concatenation

## 1 Failure

The first run of tests/logic/tb_lo_cal.sv reported 40 output events with an
unknown bit after the first sleep, and failed the no-clock case for that reason,
although every output bit printed as 0 or 1 at those times.

## 2 Cause

Icarus 13 returns true from $isunknown on a concatenation such as
{code, hold, done, count} when each part is known. A five-line module reproduced
it with one 4-bit wire and one inverter output.

## 3 Fix

The testbench counts unknown bits one by one with its own function
(unknown_bits), and the reset figure reset_unknowns uses the same function. The
run then reported no unknown output events.
