# ------------------------------------------------------------------------------
# test_phase_noise.py  Known-answer tests of the Leeson estimate
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from impetus_lo import measure
from impetus_lo.model import phase_noise
from impetus_lo.model.phase_noise import BOLTZMANN, leeson

INDUCTANCE = 1.0e-9
Q_LOADED = 10.0
F0 = 5.5e9
SWING = 0.7
OFFSET = 1e6
KELVIN = 300.0


def tank_only(offset=OFFSET, **sources):
    return leeson(INDUCTANCE, Q_LOADED, F0, SWING, offset,
                  temperature=KELVIN, **sources)


# ------------------------------------------------------------------------------
# Tank alone
# ------------------------------------------------------------------------------

def test_tank_alone_is_the_textbook_leeson_form():
    resistance = Q_LOADED * 2 * math.pi * F0 * INDUCTANCE
    power = SWING ** 2 / (2 * resistance)
    textbook = 10 * math.log10(2 * BOLTZMANN * KELVIN / power
                               * (1 + (F0 / (2 * Q_LOADED * OFFSET)) ** 2))
    assert tank_only().dbc == pytest.approx(textbook, abs=1e-9)


def test_tank_alone_by_hand():
    # Rp = 345.6 ohm, 4kT/Rp = 4.794e-23 A^2/Hz, Rp^2/V^2 = 2.437e5,
    # (f0 / 2 Q fm)^2 = 7.5625e4, so L = 8.836e-13 or -120.54 dBc/Hz
    assert tank_only().dbc == pytest.approx(-120.54, abs=0.01)


def test_far_from_the_carrier_the_charge_form_holds():
    omega = 2 * math.pi * F0
    capacitance = 1 / (omega ** 2 * INDUCTANCE)
    resistance = Q_LOADED * omega * INDUCTANCE
    current = 4 * BOLTZMANN * KELVIN / resistance
    charge = capacitance * SWING
    expected = current / (4 * charge ** 2 * (2 * math.pi * OFFSET) ** 2)
    assert tank_only().dbc == pytest.approx(10 * math.log10(expected), abs=1e-3)


# ------------------------------------------------------------------------------
# Slope and sources
# ------------------------------------------------------------------------------

def test_one_over_f_squared_slope():
    sources = {"currents": {"pairs": 20e-12},
               "voltages": {"tune": (5e-9, 450e6)}}
    near = tank_only(offset=100e3, **sources).dbc
    far = tank_only(offset=1e6, **sources).dbc
    assert far - near == pytest.approx(-20.0, abs=1e-3)


def test_a_source_equal_to_the_tank_adds_3_db():
    resistance = Q_LOADED * 2 * math.pi * F0 * INDUCTANCE
    density = math.sqrt(4 * BOLTZMANN * KELVIN / resistance)
    alone = tank_only()
    doubled = tank_only(currents={"pairs": density})
    assert doubled.dbc - alone.dbc == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert doubled.shares["pairs"] == pytest.approx(50.0)


def test_fm_term_by_hand():
    # 100 MHz/V on 10 nV/rtHz at 1 MHz: (1 Hz)^2 / (2 (1 MHz)^2) = 5e-13
    result = tank_only(voltages={"tune": (10e-9, 100e6)})
    assert result.terms["tune"] == pytest.approx(5e-13, rel=1e-12)


def test_fm_sign_does_not_matter():
    rising = tank_only(voltages={"gate": (6e-9, 450e6)})
    falling = tank_only(voltages={"gate": (6e-9, -450e6)})
    assert rising.dbc == pytest.approx(falling.dbc, abs=1e-12)


def test_shares_sum_to_100():
    result = tank_only(currents={"pairs": 20e-12, "tail": 12e-12},
                       voltages={"tune": (5e-9, 450e6), "gate": (6e-9, -450e6)})
    assert set(result.shares) == {"tank", "pairs", "tail", "tune", "gate"}
    assert sum(result.shares.values()) == pytest.approx(100.0, abs=1e-9)
    total = sum(result.terms.values())
    assert result.dbc == pytest.approx(10 * math.log10(total), abs=1e-12)


def test_lower_q_raises_the_noise():
    higher = leeson(INDUCTANCE, 10, F0, SWING, OFFSET).dbc
    lower = leeson(INDUCTANCE, 5, F0, SWING, OFFSET).dbc
    assert lower - higher == pytest.approx(10 * math.log10(2), abs=1e-3)


# ------------------------------------------------------------------------------
# Tail current through the swing
# ------------------------------------------------------------------------------

def test_tail_fm_by_hand():
    # 100 pA/rtHz, 200 V/A, -100 MHz/V: K = -2e10 Hz/A, 2 Hz/rtHz of
    # frequency noise, (2 Hz)^2 / (2 (1 MHz)^2) = 2e-12 or -116.99 dBc/Hz
    path = phase_noise.tail_fm(100e-12, 200.0, -100e6)
    assert path.sensitivity == pytest.approx(-2e10, rel=1e-12)
    result = tank_only(modulations={"tail_fm": path})
    assert result.terms["tail_fm"] == pytest.approx(2e-12, rel=1e-12)
    assert 10 * math.log10(result.terms["tail_fm"]) == pytest.approx(-116.99, abs=0.01)


def linear_tank(amplitudes, step):
    # G = 8 mS/V (V - 0.7 V) - 1.5 S/A dI, so the swing moves 187.5 V/A.
    # f = 5.6 GHz - 100 MHz/V (V - 0.7 V) + 1e10 Hz/A dI at a fixed swing.
    conductance = [8e-3 * (a - 0.7) - 1.5 * step for a in amplitudes]
    frequency = [5.6e9 - 100e6 * (a - 0.7) + 1e10 * step for a in amplitudes]
    return conductance, frequency


def test_tail_slopes_of_a_linear_tank():
    # along the tail: df/dI = -100e6 * 187.5 + 1e10 = -8.75e9 Hz/A,
    # so df/dV = -8.75e9 / 187.5 = -46.67 MHz/V, not the -100 MHz/V
    # that a fixed tail current gives
    amplitudes = [0.68, 0.74]
    plain = linear_tank(amplitudes, 0)
    raised = linear_tank(amplitudes, 120e-6)
    swing_slope, frequency_slope = phase_noise.tail_slopes(
        amplitudes, plain, raised, 120e-6)
    assert swing_slope == pytest.approx(187.5, rel=1e-9)
    assert frequency_slope == pytest.approx(-8.75e9 / 187.5, rel=1e-9)
    reverse = phase_noise.tail_slopes(
        amplitudes[::-1], tuple(v[::-1] for v in plain),
        tuple(v[::-1] for v in raised), 120e-6)
    assert reverse == pytest.approx((swing_slope, frequency_slope), rel=1e-9)


def test_steady_state_of_a_linear_tank():
    swing, frequency = phase_noise.steady_state([0.68, 0.74], *linear_tank([0.68, 0.74], 0))
    assert swing == pytest.approx(0.7, rel=1e-12)
    assert frequency == pytest.approx(5.6e9, rel=1e-12)


def test_frequency_falling_with_the_swing_has_a_negative_slope():
    assert phase_noise.slope("f", [0.70, 0.75], [5.600e9, 5.595e9]) == \
        pytest.approx(-100e6, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    ([0.7, 0.7], ([-1e-4, 1e-4], [5.6e9, 5.6e9]), ([-2e-4, 0.0], [5.6e9, 5.6e9]), 1e-4),
    ([0.7, 0.75], ([1e-4, -1e-4], [5.6e9, 5.6e9]), ([0.0, -2e-4], [5.6e9, 5.6e9]), 1e-4),
    ([0.7, 0.75], ([-1e-4, 1e-4], [5.6e9, 5.6e9]), ([-2e-4, 0.0], [5.6e9, 5.6e9]), 0.0),
    ([0.7, 0.75], ([-1e-4, float("nan")], [5.6e9, 5.6e9]), ([-2e-4, 0.0], [5.6e9, 5.6e9]), 1e-4),
    ([0.7, 0.75], ([-1e-4, 1e-4], [5.6e9, 5.6e9]), ([-1e-4, 1e-4], [5.6e9, 5.6e9]), 1e-4),
    ([0.7], ([-1e-4], [5.6e9]), ([-2e-4], [5.6e9]), 1e-4),
    ([0.7, 0.75], ([-1e-4, 1e-4], [5.6e9]), ([-2e-4, 0.0], [5.6e9, 5.6e9]), 1e-4),
    ([0.7, 0.75], ([-1e-4, 1e-4], [5.6e9, 5.6e9]), ([-2e-4, None], [5.6e9, 5.6e9]), 1e-4),
])
def test_garbled_swing_trials_are_refused(arguments):
    with pytest.raises(ValueError):
        phase_noise.tail_slopes(*arguments)


@pytest.mark.parametrize("arguments", [
    (None, 200.0, -100e6),
    (100e-12, None, -100e6),
    (-1e-12, 200.0, -100e6),
    (100e-12, float("inf"), -100e6),
    (100e-12, 200.0, float("nan")),
])
def test_missing_or_garbled_tail_fm_input_is_refused(arguments):
    with pytest.raises(ValueError):
        phase_noise.tail_fm(*arguments)


def test_tail_sweep_of_a_linear_tank_at_five_levels():
    # each level driven about its own swing, so no two levels share amplitudes
    tails = [-240e-6, -120e-6, 0.0, 120e-6, 240e-6]
    trials = []
    for step in tails:
        amplitudes = [0.7 + 187.5 * step - 0.02, 0.7 + 187.5 * step + 0.025]
        trials.append((amplitudes,) + linear_tank(amplitudes, step))
    swing_slope, frequency_slope = phase_noise.tail_sweep(tails, trials)
    assert swing_slope == pytest.approx(187.5, rel=1e-9)
    assert frequency_slope == pytest.approx(-8.75e9 / 187.5, rel=1e-9)
    reverse = phase_noise.tail_sweep(tails[::-1], trials[::-1])
    assert reverse == pytest.approx((swing_slope, frequency_slope), rel=1e-9)


def test_steady_state_fits_three_trials():
    # errors of -5, +10 and -5 uS on trials 40 mV apart leave the fitted
    # line's crossing at 0.7 V, where the outer two alone move it
    amplitudes = [0.66, 0.70, 0.74]
    conductance, frequency = linear_tank(amplitudes, 0)
    conductance = [conductance[0] - 5e-6, conductance[1] + 10e-6, conductance[2] - 5e-6]
    swing, _ = phase_noise.steady_state(amplitudes, conductance, frequency)
    assert swing == pytest.approx(0.7, abs=1e-12)
    outer, _ = phase_noise.steady_state(amplitudes[::2], conductance[::2], frequency[::2])
    assert outer == pytest.approx(0.7 + 5e-6 / 8e-3, abs=1e-12)


@pytest.mark.parametrize("tails, trials", [
    ([0.0, 1e-4], [([0.68, 0.74], [-1e-4, 1e-4], [5.6e9, 5.6e9])]),
    ([0.0], [([0.68, 0.74], [-1e-4, 1e-4], [5.6e9, 5.6e9])]),
    ([0.0, float("nan")], [([0.68, 0.74], [-1e-4, 1e-4], [5.6e9, 5.6e9])] * 2),
    ([0.0, 1e-4], [([0.68, 0.74], [-1e-4, 1e-4], [5.6e9, 5.6e9]),
                   ([0.68, 0.74], [-1e-4, 1e-4, 2e-4], [5.6e9, 5.6e9])]),
    ([0.0, 1e-4], None),
    (None, [([0.68, 0.74], [-1e-4, 1e-4], [5.6e9, 5.6e9])] * 2),
])
def test_garbled_tail_sweep_is_refused(tails, trials):
    with pytest.raises(ValueError):
        phase_noise.tail_sweep(tails, trials)


# ------------------------------------------------------------------------------
# Tail slope on an oscillation
# ------------------------------------------------------------------------------

def oscillation(frequency, stop=60e-9, step=1 / 5.5e9 / 60):
    time = np.arange(0.0, stop, step)
    return time, 0.7 * np.sin(2 * math.pi * frequency * time + 0.3)


def test_settled_frequency_of_a_known_oscillation():
    time, value = oscillation(5.5e9)
    whole, first, second = measure.settled_frequency(time, value, 20e-9, 59e-9)
    assert whole == pytest.approx(5.5e9, rel=2e-6)
    assert first == pytest.approx(5.5e9, rel=2e-6)
    assert second == pytest.approx(5.5e9, rel=2e-6)


def test_settled_frequency_shows_a_drift_between_halves():
    # the frequency rises by 10 MHz over the 60 ns run, and the halves'
    # centres lie 19.5 ns apart
    time = np.arange(0.0, 60e-9, 1 / 5.5e9 / 60)
    chirp = 10e6 / 60e-9
    value = np.sin(2 * math.pi * (5.5e9 * time + chirp * time ** 2 / 2))
    _, first, second = measure.settled_frequency(time, value, 20e-9, 59e-9)
    assert second - first == pytest.approx(10e6 * 19.5e-9 / 60e-9, rel=0.02)
    assert second > first


@pytest.mark.parametrize("window", [(20e-9, 61e-9), (-1e-9, 40e-9), (40e-9, 20e-9),
                                    (20e-9, float("nan"))])
def test_settled_frequency_refuses_a_window_off_the_run(window):
    time, value = oscillation(5.5e9)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(time, value, *window)


def test_settled_frequency_refuses_a_garbled_run():
    time, value = oscillation(5.5e9)
    value[2000] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(time, value, 20e-9, 59e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(time[:100], value, 0.0, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(time, np.zeros_like(time), 20e-9, 59e-9)


def test_fit_slope_by_hand():
    # -36 GHz/A about 3 mA of tail, through three points off the line by
    # +1, -2 and +1 kHz, which the fit ignores
    tails = [2.9e-3, 3.0e-3, 3.1e-3]
    frequencies = [5.5e9 + 3.6e6 + 1e3, 5.5e9 - 2e3, 5.5e9 - 3.6e6 + 1e3]
    assert phase_noise.fit_slope(tails, frequencies) == pytest.approx(-3.6e10, rel=1e-9)
    assert phase_noise.fit_slope(tails[::-1], frequencies[::-1]) == \
        pytest.approx(-3.6e10, rel=1e-9)


def test_fit_slope_of_two_points_is_their_secant():
    assert phase_noise.fit_slope([1.0, 3.0], [10.0, 4.0]) == pytest.approx(-3.0)


@pytest.mark.parametrize("x, y", [
    ([1.0], [2.0]),
    ([1.0, 1.0], [2.0, 3.0]),
    ([1.0, 2.0], [2.0]),
    ([1.0, 2.0], [2.0, float("nan")]),
    ([1.0, None], [2.0, 3.0]),
    (None, [2.0, 3.0]),
    ("12", [2.0, 3.0]),
])
def test_garbled_fit_is_refused(x, y):
    with pytest.raises(ValueError):
        phase_noise.fit_slope(x, y)


def test_ratio_db_by_hand():
    assert phase_noise.ratio_db(-7.2e10, -3.6e10) == pytest.approx(6.0206, abs=1e-4)
    assert phase_noise.ratio_db(-3.6e10, -7.2e10) == pytest.approx(-6.0206, abs=1e-4)
    assert phase_noise.ratio_db(3.9e10, 3.6e10) == pytest.approx(0.6952, abs=1e-4)


@pytest.mark.parametrize("measured, model", [
    (3.6e10, -3.6e10), (-3.6e10, 3.6e10), (0.0, -3.6e10), (-3.6e10, 0.0),
    (float("nan"), -3.6e10), (None, -3.6e10), (-3.6e10, float("inf")),
])
def test_ratio_db_refuses_what_it_cannot_compare(measured, model):
    with pytest.raises(ValueError):
        phase_noise.ratio_db(measured, model)


def test_needed_density_meets_the_limit():
    # the tank alone is -120.54 dBc/Hz (test above), so the tail term may
    # take 10^-10.4 less that
    path = phase_noise.tail_fm(300e-12, 160.0, -230e6)
    result = tank_only(modulations={"tail_fm": path})
    needed = phase_noise.needed_density(result, "tail_fm", 300e-12, -104.0)
    check = tank_only(modulations={"tail_fm": phase_noise.tail_fm(needed, 160.0, -230e6)})
    assert check.dbc == pytest.approx(-104.0, abs=1e-9)
    allowed = 10 ** -10.4 - 10 ** (-120.54 / 10)
    assert needed == pytest.approx(math.sqrt(allowed * 2) * 1e6 / (160.0 * 230e6), rel=1e-3)


def test_needed_density_is_zero_when_the_rest_misses():
    path = phase_noise.tail_fm(300e-12, 160.0, -230e6)
    result = tank_only(currents={"pairs": 1e-9}, modulations={"tail_fm": path})
    assert result.dbc > -104
    assert phase_noise.needed_density(result, "tail_fm", 300e-12, -104.0) == 0.0


@pytest.mark.parametrize("name, density", [("tail_fm", None), ("tail_fm", -1e-12),
                                           ("tune", 300e-12)])
def test_needed_density_refuses_garbled_input(name, density):
    result = tank_only(modulations={"tail_fm": phase_noise.tail_fm(300e-12, 160.0, -230e6)})
    with pytest.raises(ValueError):
        phase_noise.needed_density(result, name, density, -104.0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_tail_folding_for_the_complementary_core():
    assert phase_noise.folded_tail(1.0) ** 2 == pytest.approx(64 / (9 * math.pi ** 2))


def test_loaded_q_undoes_the_parallel_resistance():
    resistance = phase_noise.parallel_resistance(INDUCTANCE, 5.2, F0)
    assert phase_noise.loaded_q(1 / resistance, INDUCTANCE, F0) == pytest.approx(5.2)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field", ["inductance", "q_loaded", "frequency", "swing", "offset"])
def test_zero_or_negative_argument_is_refused(field):
    arguments = {"inductance": INDUCTANCE, "q_loaded": Q_LOADED,
                 "frequency": F0, "swing": SWING, "offset": OFFSET}
    arguments[field] = 0.0
    with pytest.raises(ValueError):
        leeson(**arguments)
    arguments[field] = -1.0
    with pytest.raises(ValueError):
        leeson(**arguments)


def test_nan_density_is_refused():
    with pytest.raises(ValueError):
        tank_only(currents={"pairs": float("nan")})


def test_tank_is_a_reserved_name():
    with pytest.raises(ValueError):
        tank_only(currents={"tank": 1e-12})


def test_a_name_given_twice_is_refused():
    with pytest.raises(ValueError):
        tank_only(currents={"pairs": 1e-12}, voltages={"pairs": (1e-9, 1e6)})
    with pytest.raises(ValueError):
        tank_only(voltages={"tail_fm": (1e-9, 1e6)},
                  modulations={"tail_fm": phase_noise.tail_fm(1e-12, 200.0, -1e8)})
