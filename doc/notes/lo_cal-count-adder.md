# lo_cal count adder at the slow corner

## Failure

The first run of the OpenROAD flow on the repaired lo_cal missed setup at the
slow corner by 33 to 79 ps at 750 MHz with the stock mapping (scratch flow
runs). The critical path was the count formed as
`{snap_high + snap_carry, snap_low}`, a 7-bit increment with a load enable in
one divided-clock period. An arithmetic-aware mapping that ORFS marks as in
development met it with 94.5 ps to spare.

## Cause

The snapshot kept the upper bits and the pending carry apart, so the count
needed an adder.

## Fix

The upper bits are snapshot as `high ^ high_toggle`, the value that they take on
the next cycle, which applies the pending toggle without an adder. The stock
mapping then meets setup with 0.140 ns at the slow corner and hold with
0.122 ns at the fast corner (clean-clone run of commit 061e083). The logic
testbench gives the same counts as before.
