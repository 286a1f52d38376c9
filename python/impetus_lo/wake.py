# ------------------------------------------------------------------------------
# wake.py  Shared decks for the whole-circuit command benches
# ------------------------------------------------------------------------------

import os

import numpy as np

from . import measure, spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))

COUNT_BITS = ["cnt%d" % bit for bit in range(8, -1, -1)]
CODE_BITS = ["code%d" % bit for bit in range(3, -1, -1)]


def hot_model_fix(path):
    """altermod lines that keep the svaricap well diode finite when hot.

    The kit gives that diode vj = 0.1 V, which its default temperature law
    drives below zero above about 50 C, so hot runs stop on NaN. tlevc=1
    holds vj constant and touches no other device.
    """
    return ["altermod %s.xc%d:dsubw tlevc=1" % (path, index) for index in (3, 4)]


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def resonance(code, name):
    """Tank's AC resonance at a code with the varactor at mid-supply.

    The wake decks run the RF devices on the kit's plain card (rfmode=0),
    because its RF card makes the 1.5 us calibration transient more than
    twice as slow and past the time that CI allows. The resonance that the
    count is held to uses the same card, so the two agree.
    """
    deck = "\n".join([
        "* tank resonance at code %d" % code,
        spice.corner_header(rf=False),
        ".param code=%d" % code,
        ".param vtune_dc={vdd/2}",
        ".include %s/benches/circuit/tank_ac.cir" % ROOT,
        ".control",
    ] + hot_model_fix("xvar") + [
        "ac lin 3001 4e9 7e9",
        "let zim = imag(v(tank_p) - v(tank_n))",
        "meas ac fres when zim=0 fall=1",
        'echo "fres = $&fres"',
        ".endc",
        ".end",
    ])
    figures, _ = spice.run(deck, name, expect=["fres"])
    return figures["fres"]


def wake_deck(title, t_en, t_stop, saves, control, step=2.8e-12, klu=False,
              sleep=None, c_iref=None):
    """Transient of the whole macro with lo_cal in d_cosim.

    The default step is a sixtieth of a 6 GHz period with trap, so that the
    integration does not slow the oscillation. sleep, a pair of times, takes
    en low at the first and high again at the second; by default both lie
    beyond the run. c_iref, where given, puts that capacitance (the iref
    source's drain and its line) on the iref pin through the 0 V probe
    viline; by default the pin carries none.
    """
    t_sleep, t_back = sleep if sleep else (1.0, 1.1)
    line = [] if c_iref is None else [
        "viline iref iref_line 0",
        "ciline iref_line 0 %g" % c_iref,
    ]
    vvp = os.path.join(ROOT, "build", "rtl", "lo_cal.vvp")
    if not os.path.isfile(vvp):
        raise spice.SimulationError("missing %s: run make rtl" % vvp)
    return "\n".join([
        "* " + title,
        spice.corner_header(rf=False),
        ".include %s/spice/impetus_lo.spice" % ROOT,
        ".param t_en=%g t_kick=%g t_sleep=%g t_back=%g" % (t_en, t_en, t_sleep, t_back),
        '.model lo_cal_cosim d_cosim simulation="ivlng" sim_args=["%s"]' % vvp,
        ".include %s/benches/circuit/wake.cir" % ROOT,
    ] + line + [
        ".option method=trap" + (" klu" if klu else ""),
        ".save " + " ".join(saves),
        ".control",
    ] + hot_model_fix("xdut.xvar") + [
        "tran %g %g 0 %g" % (step, t_stop, step),
    ] + control + [".endc", ".end"])


def line_measures(node, probe, start, stop):
    """Capacitance behind a 0 V probe, as charge over voltage.

    The probe's current is integrated from start to stop and divided by the
    change of v(node) over the same span, and is printed as c_line with the
    two voltages as v_line_en and v_line_end. The capacitance must be linear
    and the probe must carry nothing else.
    """
    return [
        "meas tran q_line integ i(%s) from=%g to=%g" % (probe, start, stop),
        "meas tran v_line_en find v(%s) at=%g" % (node, start),
        "meas tran v_line_end find v(%s) at=%g" % (node, stop),
        "let c_line = q_line / (v_line_end - v_line_en)",
        'echo "c_line = $&c_line"',
        'echo "v_line_en = $&v_line_en"',
        'echo "v_line_end = $&v_line_end"',
    ]


LINE_FIGURES = ["c_line", "v_line_en", "v_line_end"]


def word_at(figures, bits, supply_v):
    return measure.read_word([figures[bit] for bit in bits], supply_v)


def bit_measures(bits, at):
    """Bit levels at one time, printed under the bit's name.

    A measure named as a node would shadow v(node) in later expressions,
    so each measure carries a prefix.
    """
    lines = []
    for bit in bits:
        lines.append("meas tran level_%s find v(%s) at=%g" % (bit, bit, at))
        lines.append('echo "%s = $&level_%s"' % (bit, bit))
    return lines


def load_waveform(path):
    """First vector of a wrdata file.

    ngspice writes a time point again where a digital event falls on a
    breakpoint, so exact repeats are dropped and the later value is kept.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise spice.SimulationError("no waveform in %s" % path)
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    return data[keep, 0], data[keep, 1]
