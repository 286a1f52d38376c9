# Whole bench's first window at the fast corner

## Failure

The whole bench printed a drift of 0.52 count between the two halves of the
first window at the fast corner, which the datasheet took as vctrl still
settling (clean-clone run of commit 061e083).

## Cause

The bench placed the first window on the fourth ref_clk edge after en (83 ns).
At the fast corner the VCO runs before the first edge, so the clock-running
report arrives one period sooner and lo_cal opens its window at 63 ns. The
bench's second half then straddled the code change.

## Fix

benches/whole.py measures lo_cal's first code change (code2 rising) and ends
the window on the last ref_clk edge before it, 16 periods after its start. In
the clean-clone run of commit 61aef52 the window opens at 63 ns at fast and
83 ns at tt and slow, and the drift is -0.006, -0.027 and -0.003 count.
