# lo_buffer: first cut short of swing

## 1 Failure

The first cut used an 8 um pair, 240 ohm rppd loads, a 1 um / 0.3 um diode
mirrored 50 times, and a gate bias at 0.83 vdd. The buffer testbench
(`signoff sim signoff/impetus_lo.toml buffer --corner tt`) gave the figures
below, and the 400 mV row was missed.

| Corner | swing_mv | buffer_ma |
|---|---|---|
| tt, -40 C | 348 | 1.89 |
| tt, 85 C | 306 | 1.85 |

## 2 Cause

The tail had 0.16 V at tt and 0.07 V at the slow corner, because the pair at
0.13 um needs about 0.84 V of Vgs at 1.25 mA. The mirror also lost current
because its diode sat at 0.65 V of Vds while the tail sat near 0.2 V. With only
0.8 of small-signal gain from the tank, the pair never switched fully.

## 3 Fix

The gate bias was raised to 0.96 vdd, the mirror was lengthened to 0.5 um, and
a diode-connected device (M7) was placed over the reference (M4) so that M4 works
at about the Vds of the tail. The pair was widened to 10 um, which is the most
that the 10 fF input budget allows with 97 fF coupling capacitors, and the loads
were raised to 346 ohm. The slow corner then gives 495 mV at -40 C and 417 mV at
85 C.
