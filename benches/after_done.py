# ------------------------------------------------------------------------------
# after_done.py  lo_cal as kit cells through a search and after done
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from current import T_EN, WINDOW, analog_current, logic_deck  # noqa: E402
from impetus_lo.wake import spice, supply  # noqa: E402

# Done comes at most 1.5 us after en, then 100 ns are averaged from 10 ns on
DONE_MAX = 1.5e-6
AFTER_DONE = (10e-9, 110e-9)


def logic_through_done(div_hz):
    """Kit-cell current while counting and after done, and done's time."""
    start, stop = WINDOW
    after_start, after_stop = AFTER_DONE
    deck = "\n".join(
        logic_deck("lo_cal current while counting and after done", div_hz,
                   "vref  ref_s 0 pulse(0 {vddd} 3n 100p 100p 9.9n 20n)")
        + [".option klu", ".save i(vsupd) v(done)", ".control",
           "tran 10p %g 0 50p" % (T_EN + DONE_MAX + after_stop),
           "meas tran logic_vddd avg i(vsupd) from=%g to=%g" % (start, stop),
           "let logic_ma = -logic_vddd*1e3",
           'echo "logic_ma = $&logic_ma"',
           "meas tran done_at when v(done)=%g rise=1" % (supply() / 2),
           "let done_ns = (done_at - %g)*1e9" % T_EN,
           'echo "done_ns = $&done_ns"',
           "let after_from = done_at + %g" % after_start,
           "let after_to = done_at + %g" % after_stop,
           "meas tran after_vddd avg i(vsupd) from=$&after_from to=$&after_to",
           "let after_ma = -after_vddd*1e3",
           'echo "after_ma = $&after_ma"', ".endc", ".end"])
    figures, _ = spice.run(deck, "logic_done", expect=["logic_ma", "done_ns", "after_ma"],
                           timeout=6 * 3600)
    if not 0 < figures["done_ns"] <= DONE_MAX * 1e9:
        raise spice.SimulationError("lo_cal as kit cells gave done %g ns after en"
                                    % figures["done_ns"])
    return figures


def main():
    analog, div_hz = analog_current()
    figures = logic_through_done(div_hz)
    print("div8_mhz = %.1f" % (div_hz / 1e6))
    print("analog_ma = %.3f" % analog)
    print("logic_counting_ma = %.3f" % figures["logic_ma"])
    print("logic_done_ns = %.1f" % figures["done_ns"])
    print("logic_after_done_ma = %.3f" % figures["after_ma"])


if __name__ == "__main__":
    main()
