# Sleep current over the limit at 85 C

## 1 Failure

The current bench at tt and 85 C (`signoff sim signoff/impetus_lo.toml current
--corner tt --at temp=85`) gave sleep_ua = 3.32, against the specification's
2 uA. The fast corner at 85 C gave 13.4 uA in a shortened run. A DC operating
point of the sleeping macro at tt and 85 C put 2.35 uA in the 480 um VCO tail
and 0.49 uA in the lo_buffer tail, with 0.3 uA from the logic on vddd.

## 2 Cause

In sleep every gate of the VCO and the buffer was held at a rail, but both
stacks kept a path to vdd. The PMOS pair, biased from the tank through the
common-mode resistors, held the tank near 1.0 V, so the off tail saw 0.8 V of
Vds and leaked through its full width. The buffer's gate-bias divider was
opened at its bottom, so its pair gates rose to vdd and the off tail again held
the whole drop.

## 3 Attempts and fix

1. The lo_buffer divider was switched at its top instead, so its pair gates
   fall to vss in sleep, and the VCO's common-mode node was pulled to vdd. The
   figure fell only to 3.08 uA: the pull-up reached the tank through the
   common-mode resistors and the tail still held 0.9 V.
2. The PMOS pair now takes its sources from a 400 um PMOS header, opened in
   sleep. The VCO stack then has no path to vdd, and sleep_ua = 0.62 at tt and
   85 C. The header drops 12 to 16 mV at full current, so the common-mode shift
   sink was raised from 10 to 11 um to keep the tail 31 mV above its saturation
   voltage at the slow corner.
