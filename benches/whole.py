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
    COUNT_BITS, LINE_FIGURES, bit_measures, line_measures, load_waveform,
    measure, spice, wake_deck, word_at)

T_EN = 10e-9
T_STOP = T_EN + 460e-9

# The iref source's drain and its line, the most that the datasheet allows on
# the pin. tail_bias holds the pin at vss while en is low, so after en rises
# iref alone recharges it. The line's capacitance is printed as charge over
# voltage on it from en to 100 ns after, once the pin has settled.
C_IREF = 0.2e-12
T_LINE = T_EN + 100e-9

# At the slow corner, where start-up is slowest, a second run takes en low
# for 10 ns once the filter's wide switch has opened and wakes the macro
# again. Its start-up is held to the first run's settled swing.
PULSE_CORNER = "slow"
T_SLEEP = T_EN + 60e-9
T_BACK = T_SLEEP + 10e-9
T_PULSE_STOP = T_BACK + 40e-9

# ref_clk of wake.cir rises at 3 ns and every 20 ns after.
REF_FIRST = 3e-9
REF_PERIOD = 20e-9
WINDOW = 16 * REF_PERIOD
COUNT_WINDOW = 40e-9


def first_window(code_change):
    """First window of lo_cal, from its first code change.

    A window closes on a ref_clk edge and the code changes a few divided-clock
    cycles later (synchroniser and sequencer), well inside one reference
    period, so the window ends on the last edge before the change.
    """
    stop = REF_FIRST + REF_PERIOD * math.floor((code_change - REF_FIRST) / REF_PERIOD)
    return stop - WINDOW, stop


def main():
    # The wake transients run the plain MOS card (see wake.py), so the
    # model that the count is held to is taken on the same card.
    swing, terms = frequency.frequencies([8], rf=False)
    frequency.print_terms(swing, terms, prefix="model_")
    model = measure.model_count(terms[8]["frequency"])

    folder = spice.work_dir()
    tank = os.path.join(folder, "tank.txt")
    control = [
        "meas tran t_change when v(code2)=%g rise=1" % (frequency.supply() / 2),
        'echo "t_change = $&t_change"',
    ] + line_measures("iref", "viline", T_EN, T_LINE) + [
        "let vtank = v(xdut.tank_p) - v(xdut.tank_n)",
        "wrdata %s vtank" % tank,
    ] + bit_measures(COUNT_BITS, T_STOP)
    deck = wake_deck("whole macro at code 8", T_EN, T_STOP,
                     ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(code2)", "v(iref)",
                      "i(viline)"]
                     + ["v(%s)" % bit for bit in COUNT_BITS], control, klu=True,
                     c_iref=C_IREF)
    figures, _ = spice.run(deck, "whole",
                           expect=COUNT_BITS + ["t_change"] + LINE_FIGURES)

    count = word_at(figures, COUNT_BITS, frequency.supply())
    if count == 0:
        raise spice.SimulationError("no window has closed by the end of the run")

    time, value = load_waveform(tank)
    startup, final = measure.startup_time(
        time, value, T_EN, T_EN + 300e-9, T_EN + 360e-9, span=0.25e-9)

    start, stop = first_window(figures["t_change"])
    middle = (start + stop) / 2
    f_window = measure.frequency(time, value, start, stop)
    f_early = measure.frequency(time, value, start, middle)
    f_late = measure.frequency(time, value, middle, stop)
    exact = terms[8]["frequency"] * COUNT_WINDOW

    print("window_start_ns = %.1f" % (start * 1e9))
    print("window_stop_ns = %.1f" % (stop * 1e9))
    print("f_window_ghz = %.5f" % (f_window / 1e9))
    print("f_window_early_ghz = %.5f" % (f_early / 1e9))
    print("f_window_late_ghz = %.5f" % (f_late / 1e9))
    print("window_drift_counts = %.3f" % ((f_early - f_late) * COUNT_WINDOW))
    print("count = %d" % count)
    print("count_window = %.3f" % (f_window * COUNT_WINDOW))
    print("count_model = %d" % model)
    print("count_model_exact = %.3f" % exact)
    print("count_bias = %.3f" % (count - exact))
    print("count_error = %d" % abs(count - model))
    print("startup_ns = %.3f" % (startup * 1e9))
    print("swing_mv = %.1f" % (final * 1e3))
    print("iref_v_en = %.4f" % figures["v_line_en"])
    print("iref_v_settled = %.4f" % figures["v_line_end"])
    print("iref_line_pf = %.3f" % (figures["c_line"] * 1e12))

    if os.environ.get("SIGNOFF_CORNER") == PULSE_CORNER:
        startup_after_pulse(final)


def startup_after_pulse(settled):
    folder = spice.work_dir()
    tank = os.path.join(folder, "tank_pulse.txt")
    control = [
        "let vtank = v(xdut.tank_p) - v(xdut.tank_n)",
        "wrdata %s vtank" % tank,
    ]
    deck = wake_deck("whole macro at code 8, en low for 10 ns", T_EN, T_PULSE_STOP,
                     ["v(xdut.tank_p)", "v(xdut.tank_n)"], control, klu=True,
                     sleep=(T_SLEEP, T_BACK), c_iref=C_IREF)
    spice.run(deck, "whole_pulse")
    time, value = load_waveform(tank)
    startup, _ = measure.startup_time(time, value, T_BACK, None, None,
                                      span=0.25e-9, final=settled)
    print("startup_pulse_ns = %.3f" % (startup * 1e9))


if __name__ == "__main__":
    main()
