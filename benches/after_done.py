# ------------------------------------------------------------------------------
# after_done.py  lo_cal as kit cells after done
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from current import T_EN, analog_current, logic_deck  # noqa: E402
from impetus_lo.wake import spice, supply  # noqa: E402

# A search of kit cells at the real reference takes about two hours, so
# ref_clk runs at 500 MHz until REF_SLOW and lo_cal is done within about
# 160 ns. From REF_SLOW on ref_clk runs at 50 MHz, as in use, and the current
# is averaged over AFTER_DONE.
REF_FAST_PERIOD = 2e-9
REF_PERIOD = 20e-9
REF_SLOW = 200e-9
AFTER_DONE = (220e-9, 320e-9)


def reference():
    """ref_clk as a PWL, fast until REF_SLOW and at 50 MHz after."""
    points, time = [], 3e-9
    while time < AFTER_DONE[1]:
        period = REF_FAST_PERIOD if time < REF_SLOW else REF_PERIOD
        points += ["%.5g 0 %.5g {vddd}" % (time, time + 100e-12),
                   "%.5g {vddd} %.5g 0" % (time + period / 2, time + period / 2 + 100e-12)]
        time += period
    lines = ["vref  ref_s 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "\n".join(lines) + ")"


def after_done_current(div_hz):
    """Kit-cell current after done at the analog run's divided clock.

    The short windows count about 21, so the search ends on a code of its
    own, but after done every register holds, whatever the code.
    """
    start, stop = AFTER_DONE
    deck = "\n".join(
        logic_deck("lo_cal current after done", div_hz, reference())
        + [".option klu", ".save i(vsupd) v(done)", ".control",
           "tran 10p %g 0 200p" % stop,
           "meas tran done_at when v(done)=%g rise=1" % (supply() / 2),
           "let done_ns = (done_at - %g)*1e9" % T_EN,
           'echo "done_ns = $&done_ns"',
           "meas tran after_vddd avg i(vsupd) from=%g to=%g" % (start, stop),
           "let after_ma = -after_vddd*1e3",
           'echo "after_ma = $&after_ma"', ".endc", ".end"])
    figures, _ = spice.run(deck, "after_done", expect=["done_ns", "after_ma"])
    if not 0 < figures["done_ns"] < (REF_SLOW - T_EN) * 1e9:
        raise spice.SimulationError("lo_cal as kit cells gave done %g ns after en, "
                                    "after the fast reference" % figures["done_ns"])
    return figures


def main():
    analog, div_hz = analog_current()
    figures = after_done_current(div_hz)
    print("div8_mhz = %.1f" % (div_hz / 1e6))
    print("analog_ma = %.3f" % analog)
    print("logic_done_ns = %.1f" % figures["done_ns"])
    print("logic_after_done_ma = %.3f" % figures["after_ma"])


if __name__ == "__main__":
    main()
