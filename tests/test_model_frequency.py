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


def test_groszkowski_divides_by_the_in_phase_fundamental():
    # fundamental three times as much in quadrature as in phase, third harmonic
    # a fifth of the in-phase part: 9/8 * 0.2^2 / (2 * 8^2)
    freq = 5e9
    time = np.linspace(0, 20 / freq, 40001)
    omega = 2 * math.pi * freq
    voltage = 0.6 * np.cos(omega * time)
    current = (1e-3 * np.cos(omega * time) + 3e-3 * np.sin(omega * time)
               + 0.2e-3 * np.cos(3 * omega * time))
    v1 = frequency.fourier(time, voltage, freq, 1)
    ratios = frequency.harmonic_ratios(time, current, v1, freq)
    assert ratios[3] == pytest.approx(0.2, rel=1e-3)
    assert ratios[2] == pytest.approx(0.0, abs=1e-4)
    shift = frequency.groszkowski(8.0, ratios)
    assert shift == pytest.approx(-9 / 8 * 0.04 / 128, rel=2e-3)


def test_in_phase_part_ignores_the_sign_of_the_voltage_phase():
    v1 = 0.6 * np.exp(1j * 0.7)
    current = (-2e-3 + 5e-3j) * np.exp(1j * 0.7)
    assert frequency.in_phase(current, v1) == pytest.approx(2e-3)
    assert frequency.in_phase(current, -v1) == pytest.approx(2e-3)


def test_quadrature_current_alone_fails():
    freq = 5e9
    time = np.linspace(0, 20 / freq, 20001)
    omega = 2 * math.pi * freq
    v1 = frequency.fourier(time, np.cos(omega * time), freq, 1)
    with pytest.raises(spice.SimulationError):
        frequency.harmonic_ratios(time, 1e-3 * np.sin(omega * time), v1, freq)


def test_each_code_steps_out_to_its_own_swing(monkeypatch):
    # net conductance crosses zero at each code's own swing, two of them
    # outside the first pair of trials
    crossings = {0: 1.02, 8: 0.70, 15: 0.52}
    small = {code: {"f_ac": 5e9, "y": {"ind": complex(2e-3, 0)}} for code in crossings}
    runs = []

    def driven(points, vtune, rf, name):
        runs.append(name)
        results = []
        for code, freq, amplitude in points:
            trial = admittance(-2e-3 + (amplitude - crossings[code]) * 1e-2)
            trial["amplitude"] = amplitude
            results.append(trial)
        return results

    monkeypatch.setattr(frequency, "driven_tank", driven)
    swing = frequency.swings(small, list(crossings), 0.6, True)
    for code, value in crossings.items():
        assert swing[code] == pytest.approx(value)
    assert len(runs) == 3


def test_swing_out_of_limits_fails(monkeypatch):
    small = {8: {"f_ac": 5e9, "y": {"ind": complex(2e-3, 0)}}}

    def driven(points, vtune, rf, name):
        return [dict(admittance(-4e-3), amplitude=amplitude) for _, _, amplitude in points]

    monkeypatch.setattr(frequency, "driven_tank", driven)
    with pytest.raises(spice.SimulationError):
        frequency.swings(small, [8], 0.6, True)


def test_bracket_side_in_both_orders():
    small = {"y": {"ind": complex(2e-3, 0)}}
    low, high = admittance(-3e-3), admittance(-1e-3)
    assert frequency.bracket_side(small, [low, high]) == 0
    assert frequency.bracket_side(small, [high, low]) == 0
    assert frequency.bracket_side(small, [low, admittance(-2.5e-3)]) == 1
    assert frequency.bracket_side(small, [high, admittance(-0.5e-3)]) == -1
