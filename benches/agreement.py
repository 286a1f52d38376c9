# ------------------------------------------------------------------------------
# agreement.py  Model frequency against oscillating transients
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo import measure, spice  # noqa: E402
from impetus_lo.model import frequency  # noqa: E402

CODES = (0, 8, 15)

# Start-up and the bias loops settle within 20 ns at every corner, so the
# frequency is taken over the 40 ns after that. trap at 2.7 ps is a sixtieth
# of the period at 6.2 GHz.
T_SETTLE = 20e-9
T_STOP = 60e-9
STEP = 2.7e-12


def transient(code):
    """Frequency of the free-running tank at one code, mid-supply."""
    path = os.path.join(spice.work_dir(), "oscillation_%d.txt" % code)
    deck = "\n".join(
        ["* tank oscillating at code %d" % code,
         spice.corner_header(rf=True),
         ".param code=%d" % code,
         ".param vtune_dc=%.6g" % (frequency.supply() / 2)]
        + frequency.tank(inductor=True)
        + ["ikick  0 tank_p pulse(0 200u 0.1n 10p 10p 200p)",
           ".option method=trap",
           ".save v(tank_p) v(tank_n)",
           ".control"]
        + frequency.hot_model_fix("xvar")
        + ["tran %g %g 0 %g" % (STEP, T_STOP, STEP),
           "wrdata %s v(tank_p)-v(tank_n)" % path,
           ".endc", ".end"])
    spice.run(deck, "oscillation_%d" % code)

    data = np.loadtxt(path)
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    time, value = data[keep, 0], data[keep, 1]
    late = time > T_SETTLE
    return (measure.frequency(time, value, T_SETTLE, T_STOP),
            value[late].max())


def main():
    swing, model = frequency.frequencies(CODES, rf=True)
    frequency.print_terms(swing, model)

    errors = []
    for code in CODES:
        f_transient, amplitude = transient(code)
        error = (model[code]["frequency"] - f_transient) / f_transient * 100
        errors.append(abs(error))
        print("code%d_f_transient_ghz = %.5f" % (code, f_transient / 1e9))
        print("code%d_swing_transient_mv = %.1f" % (code, amplitude * 1e3))
        print("code%d_error_pct = %.4f" % (code, error))
    print("freq_error_pct = %.4f" % max(errors))


if __name__ == "__main__":
    main()
