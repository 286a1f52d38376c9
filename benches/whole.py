# ------------------------------------------------------------------------------
# whole.py  Start-up and first count at code 8
# ------------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo.model import frequency  # noqa: E402
from impetus_lo.wake import (  # noqa: E402
    COUNT_BITS, bit_measures, load_waveform, measure, spice, wake_deck,
    word_at)

T_EN = 10e-9
T_STOP = T_EN + 460e-9

# ref_clk of wake.cir rises at 3 ns and every 20 ns after. The first window
# opens on the fourth rising edge after en: two edges release the reference
# domain's reset, the clock-running report from the divided-clock domain
# arrives with them (the VCO runs about 20 ns after en), and the window
# opens on the edge after the report is seen.
REF_FIRST = 3e-9
REF_PERIOD = 20e-9
WINDOW = 16 * REF_PERIOD


def first_window():
    edge = REF_FIRST + REF_PERIOD * math.ceil((T_EN - REF_FIRST) / REF_PERIOD)
    start = edge + 3 * REF_PERIOD
    return start, start + WINDOW


def main():
    # The wake transients run the plain MOS card (see wake.py), so the
    # model that the count is held to is taken on the same card.
    swing, terms = frequency.frequencies([8], rf=False)
    frequency.print_terms(swing, terms, prefix="model_")
    model = measure.model_count(terms[8]["frequency"])

    folder = spice.work_dir()
    tank = os.path.join(folder, "tank.txt")
    control = [
        "let vtank = v(xdut.tank_p) - v(xdut.tank_n)",
        "wrdata %s vtank" % tank,
    ] + bit_measures(COUNT_BITS, T_STOP)
    deck = wake_deck("whole macro at code 8", T_EN, T_STOP,
                     ["v(xdut.tank_p)", "v(xdut.tank_n)"]
                     + ["v(%s)" % bit for bit in COUNT_BITS], control)
    figures, _ = spice.run(deck, "whole", expect=COUNT_BITS)

    count = word_at(figures, COUNT_BITS, frequency.supply())
    if count == 0:
        raise spice.SimulationError("no window has closed by the end of the run")

    time, value = load_waveform(tank)
    startup, final = measure.startup_time(
        time, value, T_EN, T_EN + 300e-9, T_EN + 360e-9, span=0.25e-9)

    start, stop = first_window()
    middle = (start + stop) / 2
    f_early = measure.frequency(time, value, start, middle)
    f_late = measure.frequency(time, value, middle, stop)

    print("f_window_early_ghz = %.5f" % (f_early / 1e9))
    print("f_window_late_ghz = %.5f" % (f_late / 1e9))
    print("window_drift_counts = %.3f" % ((f_early - f_late) * 40e-9))
    print("count = %d" % count)
    print("count_model = %d" % model)
    print("count_error = %d" % abs(count - model))
    print("startup_ns = %.3f" % (startup * 1e9))
    print("swing_mv = %.1f" % (final * 1e3))


if __name__ == "__main__":
    main()
