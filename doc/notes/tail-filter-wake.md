# Tail filter at wake

## 1 Design

The tail XM5 takes its gate ngate from the reference diode nbias through
R1 (rhigh, 3.2 Mohm at tt) and C1 (cap_cmim, 13.5 pF) in tail_filter. XM10,
the reference under the replica pair, has its gate on nbias inside vco_core,
so the filter sits outside the diode's own loop. C1 must reach the diode
voltage within a few nanoseconds of en, and the tail must not pass 3.5 mA on
the way, although the fast corner's settled tail (3.40 to 3.44 mA) leaves
less than 3 % of headroom.

## 2 Failures met

The first wake circuits were tried in scratch decks of tail_bias, the new
filter and the extracted vco_core with the tank damped by 10 ohm (the set-up
of benches/bias_timing.sp), at tt, slow and fast. None of these decks is
committed.

| Boost | tt | slow | fast | What went wrong |
|---|---|---|---|---|
| PMOS switch from vdd into nbias, copy of XM10 (8 times) on nbias, wide switch | peak 4.35 mA | tail 2.13 mA at 60 ns | peak 8.3 mA | the boost current spreads 2.6 times between slow and fast, so the copy holds nbias too high at fast and too low at slow |
| PMOS switch into ngate, copy on ngate | 4.1 mA | 2.86 mA | 8.4 mA | as above |
| short PMOS mirror of pgate | | 0.94 mA boost | 1.52 mA boost | the short device does not track M8 (1.6 times between corners) and waits for pgate |
| NMOS copy of M3 into a PMOS mirror, 2 mA | | 1.06 mA boost | 1.73 mA boost | the copy of M3 runs in triode at slow under the PMOS diode's 0.8 V drop |
| as above with a 6 um diode and the output switch moved to the mirror's gate | 1.87 mA | 1.66 mA | 2.03 mA | spread 1.22, used |
| copy with its switch in the source | | | clamp 8 mV high | the switch's drop adds to the copy's gate voltage; moved to the drain |

The fast corner then sets the copy's share: ten copies of XM10 keep nbias
under the diode voltage at fast (peak 3.40 mA), and slow reaches 90 % of its
tail about 3 ns later than without the filter.

Two leakage paths showed in the vco bench's gate_drop_uv figure at fast.
A single 2u/0.13u sleep clamp on ngate leaked 1.7 nA, 3.5 % of the tail
through R1. A 1u/1u clamp leaked 6.8 nA, because the long device has the
lower threshold in this kit. The clamp is now two 0.5u/0.13u devices in
series. The ngate-side dummy of the small switch, on after done, passes
about 0.5 nA of gate current into ngate, which partly cancels XM5's own gate
current, and the vco bench prints the sum.

The small switch was 8u first. At slow it trimmed ngate with a time
constant near 56 ns, so the tail was still 0.2 % off when done fell in
bias_timing. At 16u the constant is near 30 ns, and the step at done
is 0.03 to 0.07 % at the three corners.

## 3 Fix

See cells/tail_filter.sch. The rows tail_peak, done_step, gate_leakage,
filter_loop_gain and startup_pulse hold the wake, and bias_timing writes
the waveforms that the datasheet's wake figure shows.
