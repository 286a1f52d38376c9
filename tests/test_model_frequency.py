# ------------------------------------------------------------------------------
# test_model_frequency.py  Large-signal terms of the frequency model
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from impetus_lo import spice  # noqa: E402
from impetus_lo.model import frequency  # noqa: E402


def test_groszkowski_square_wave():
    # odd harmonics at 1/n sum to 1/4, so the shift is -1/(8 Q^2)
    harmonics = {n: 1.0 / n for n in range(3, 4001, 2)}
    shift = frequency.groszkowski(8.0, harmonics)
    assert shift == pytest.approx(-1 / (8 * 64.0), rel=1e-3)


def test_groszkowski_sine_has_no_shift():
    assert frequency.groszkowski(5.0, {2: 0.0, 3: 0.0}) == 0.0


def test_fourier_of_a_known_wave():
    freq = 5e9
    time = np.linspace(0, 20 / freq, 20001)
    wave = 0.3 * np.sin(2 * math.pi * freq * time) + 0.05 * np.cos(6 * math.pi * freq * time)
    first = frequency.fourier(time, wave, freq, 1)
    third = frequency.fourier(time, wave, freq, 3)
    assert abs(first) == pytest.approx(0.3, rel=1e-4)
    assert first.imag == pytest.approx(-0.3, rel=1e-4)
    assert third.real == pytest.approx(0.05, rel=1e-4)


def admittance(conductance):
    return {"amplitude": None, "y": {"core": complex(conductance, 0), "bank": 0j,
                                     "varactor": 0j, "buffer": 0j}}


def test_swing_where_conductance_cancels_the_loss():
    small = {"y": {"ind": complex(2e-3, 0)}}
    trials = []
    for amplitude, core in ((0.4, -4e-3), (0.6, -3e-3), (0.8, -1e-3)):
        trial = admittance(core)
        trial["amplitude"] = amplitude
        trials.append(trial)
    assert frequency.swing_from(small, trials) == pytest.approx(0.7)


def test_swing_without_a_crossing_fails():
    small = {"y": {"ind": complex(2e-3, 0)}}
    trial = admittance(-4e-3)
    trial["amplitude"] = 0.5
    other = admittance(-3e-3)
    other["amplitude"] = 0.9
    with pytest.raises(spice.SimulationError):
        frequency.swing_from(small, [trial, other])


def test_capacitance_term_lowers_frequency_for_added_capacitance():
    f_ac = 5e9
    c_tank = 1e-12
    y_small = {block: complex(0, 2 * math.pi * f_ac * c_tank / 4) for block in frequency.BLOCKS}
    y_small["ind"] = complex(1e-3, -2 * math.pi * f_ac * c_tank)
    small = {"f_ac": f_ac, "y": y_small}
    y_large = dict(y_small)
    y_large["core"] = y_small["core"] + complex(0, 2 * math.pi * f_ac * 10e-15)
    large = {"y": y_large, "harmonics": {3: 0.0}}
    terms = frequency.terms(small, large)
    assert terms["delta_c"]["core"] == pytest.approx(10e-15)
    assert terms["capacitance_shift"] == pytest.approx(-0.005)
    assert terms["frequency"] == pytest.approx(f_ac * 0.995)
