# DR-8 Tail current after enable

## 1 Result

The bias_timing testbench drives vco_core from tail_bias, with lo_buffer,
div_cml, cml2cmos and one div_tspc on the other bias outputs. iref is settled
10 ns before en, and en rises with a 100 ps edge through 100 ohm. The core's
supply current (tail and common-mode mirror) is read through a 0 V source, and
tail_on_ns runs from en at 50 % to 90 % of the settled current. The plan
requires the tail current within 3 ns.

The following table lists the figures of the present cells.

| Figure | slow | tt | fast |
|---|---|---|---|
| tail_on_ns | 6.13 | 4.85 | 4.29 |
| tail_ma | 2.47 | 3.48 | 4.43 |
| nbias_v | 0.462 | 0.394 | 0.331 |

## 2 Cause

The tail fails the 3 ns requirement at every corner. tail_bias has no boost at
en. Its mirror gate pgate is pulled to vdd in sleep and starts from there, and
nbias then charges through the 48 um diode only by the mirrored current, while
it carries the gates of the 480 um tail and of the diode. This is the case that
DR-8 describes, and the plan's fix (a tail gate node precharged by a short boost
at en) is not yet in the cell.

## 3 Testbench note

A first version read the current while the tank was free to oscillate. The tank
starts by itself once biased, and the core current then swings by several mA at
twice the carrier, so the 90 % crossing was set by the ripple and read about
1 ns early at tt. The testbench now damps the tank with 10 ohm across it, which
leaves the bias point unchanged.
