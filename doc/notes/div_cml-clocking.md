# div_cml: DC-coupled clocks starve the latches

## 1 Failure

The first cut was a three-level CML latch pair (mirror tail, clock pair, track
and hold pairs) clocked DC-coupled from the lo_buffer outputs. It was run in
the prescaler circuit by plain ngspice with the signoff header, with 320 ohm
buffer loads. At the slow corner it failed to divide 6.2 GHz at -40 C and both
4.5 and 6.2 GHz at 85 C, and each latch drew 0.33 to 0.40 mA instead of 1.0 mA.

## 2 Cause

At 1.08 V, ss and -40 C, the clock common mode is the buffer's output common
mode (0.69 to 0.78 V with the swing that the buffer row needs). The tail node
then sits at 0.03 to 0.08 V, so the mirror is in triode and the clock pair no
longer steers. Raising the clock common mode does not help, because the track
pair's source sits at its own common mode less a Vgs of about 0.7 V, and the
three levels do not fit under 1.08 V.

A noiseless transient also never left the balanced state, because the circuit
is exactly symmetric.

## 3 Fix

The clocks are AC-coupled by 38 fF cap_cmim onto internal nodes, biased through
10 kohm rppd from the diode node, and the clock devices are the latch tails
(9 times the 1 um diode). Every latch now has two levels. One master load is
1.4 % longer than the other, so the loop starts dividing without a reset.

## 4 Result

The divider divides 4.5 and 6.2 GHz at tt, slow (-40 C, 85 C) and fast
(-40 C, 85 C), driven by lo_buffer as in the prescaler testbench.

## 5 Smaller clock capacitors

To unload lo_buffer, C11 and C12 were cut from 5 x 5 um to 4 x 4 um and to
3.5 x 3.5 um in a scratch copy. The buffer gained 8 and 12 mV at slow, 85 C,
but the prescaler testbench gave ratio_4g5 = 1.00 at fast, 85 C for both sizes
(and 1.73 at tt for the smaller one). With less clock swing the clock devices no
longer turn off, so both latches stay partly transparent and the loop follows
the input. The capacitors stay at 5 x 5 um. The cell draws 1.44 to 1.91 mA over
the corners, inside its 2.0 mA budget.
