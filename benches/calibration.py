# ------------------------------------------------------------------------------
# calibration.py  Full band search on transistors with lo_cal in d_cosim
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo.wake import (  # noqa: E402
    CODE_BITS, COUNT_BITS, bit_measures, load_waveform, measure, resonance,
    spice, supply, wake_deck, word_at)

T_EN = 10e-9
T_STOP = T_EN + 1.55e-6
TARGET_HZ = 5.3e9

# done may come 1.486 us after en, which leaves 64 ns at the final code
FINAL_SPAN = 30e-9

# Trap at 4 ps with KLU is a forty-seventh of the code-8 period and saves a
# quarter of the run. A run at 2.8 ps gave the same code sequence and done
# time, and a final frequency 0.074 % higher (doc/notes/calibration-step.md).
STEP = 4e-12


def main():
    folder = spice.work_dir()
    waves = os.path.join(folder, "calibration.txt")
    # linearize makes a new plot, so every measure comes before it
    control = [
        "meas tran t_done when v(done)=%g rise=1" % (supply() / 2),
        'echo "t_done = $&t_done"',
        "meas tran after_vdd  avg i(vsup)  from=%g to=%g" % (T_STOP - FINAL_SPAN, T_STOP),
        "meas tran after_vddd avg i(vsupd) from=%g to=%g" % (T_STOP - FINAL_SPAN, T_STOP),
        "let after_done_ma = -(after_vdd + after_vddd)*1e3",
        'echo "after_done_ma = $&after_done_ma"',
    ] + bit_measures(CODE_BITS + COUNT_BITS, T_STOP) + undefined_time() + [
        "let vtank = v(xdut.tank_p) - v(xdut.tank_n)",
        "let vcode = 8*(v(code3) gt %g) + 4*(v(code2) gt %g)"
        " + 2*(v(code1) gt %g) + (v(code0) gt %g)" % ((supply() / 2,) * 4),
        "linearize vtank vcode v(done)",
        "wrdata %s vtank vcode v(done)" % waves,
    ]
    deck = wake_deck("whole macro calibrating", T_EN, T_STOP,
                     ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(done)", "i(vsup)", "i(vsupd)"]
                     + ["v(%s)" % bit for bit in CODE_BITS + COUNT_BITS],
                     control, step=STEP, klu=True)
    figures, _ = spice.run(deck, "calibration",
                           expect=["t_done", "code_undefined_ns", "after_done_ma"] + CODE_BITS)
    if figures["t_done"] > T_STOP - FINAL_SPAN:
        raise spice.SimulationError("done at %g s leaves less than the final span"
                                    % figures["t_done"])

    settle = figures["t_done"] - T_EN
    code = word_at(figures, CODE_BITS, supply())
    count = word_at(figures, COUNT_BITS, supply())

    data = load_waveform_columns(waves)
    time, tank = data[0], data[1]
    final_stop = time[-1]
    final_start = max(figures["t_done"], final_stop - FINAL_SPAN)
    f_final = measure.frequency(time, tank, final_start, final_stop)

    f_code = resonance(code, "resonance_final")
    neighbour = measure.neighbour_code(code, f_final, TARGET_HZ)
    f_neighbour = resonance(neighbour, "resonance_neighbour")
    residual = measure.residual_steps(f_final, TARGET_HZ, f_code, f_neighbour)

    print("settle_us = %.4f" % (settle * 1e6))
    print("final_code = %d" % code)
    print("last_count = %d" % count)
    print("f_final_ghz = %.5f" % (f_final / 1e9))
    print("f_code_ac_ghz = %.5f" % (f_code / 1e9))
    print("f_neighbour_ac_ghz = %.5f" % (f_neighbour / 1e9))
    print("step_mhz = %.2f" % (abs(f_code - f_neighbour) / 1e6))
    print("residual_steps = %.4f" % residual)
    print("code_undefined_ns = %.3f" % figures["code_undefined_ns"])
    print("analog_after_done_ma = %.3f" % figures["after_done_ma"])


def undefined_time():
    """Time that the code lines spend between 30 % and 70 % of vddd."""
    low, high = 0.3 * supply(), 0.7 * supply()
    terms = " + ".join("(v(%s) gt %g)*(v(%s) lt %g)" % (bit, low, bit, high)
                       for bit in CODE_BITS)
    return ["let undefined = " + terms,
            "meas tran code_undefined integ undefined from=0 to=%g" % T_STOP,
            "let code_undefined_ns = code_undefined*1e9",
            'echo "code_undefined_ns = $&code_undefined_ns"']


def load_waveform_columns(path):
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        raise spice.SimulationError("no waveform in %s" % path)
    # wrdata writes a time column before every vector
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


if __name__ == "__main__":
    main()
