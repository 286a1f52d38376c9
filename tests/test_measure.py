# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the measurement code
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from impetus_lo import measure
from impetus_lo.measure import MeasureError

F0 = 5.3e9
STEP = 1.0 / F0 / 60


def sine(frequency=F0, stop=20e-9, phase=0.0, amplitude=0.5):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_known_sine():
    time, value = sine()
    assert measure.frequency(time, value, 2e-9, 18e-9) == pytest.approx(F0, rel=1e-5)


def test_frequency_tells_two_tones_apart():
    time, value = sine(frequency=F0 / 2)
    assert measure.frequency(time, value, 2e-9, 18e-9) == pytest.approx(F0 / 2, rel=1e-5)


def test_rising_crossing_is_not_the_falling_one():
    time, value = sine(phase=math.pi)
    first = measure.rising_crossings(time, value)[0]
    assert first == pytest.approx(0.5 / F0, rel=1e-3)


def test_frequency_needs_whole_periods():
    time, value = sine(stop=0.3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0, 0.3e-9)


def test_frequency_refuses_nan():
    time, value = sine()
    value[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 2e-9, 18e-9)


def test_frequency_refuses_time_running_back():
    time, value = sine()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 2e-9, 18e-9)


def test_frequency_refuses_unequal_lengths():
    time, value = sine()
    with pytest.raises(MeasureError):
        measure.frequency(time, value[:-1], 2e-9, 18e-9)


def test_frequency_refuses_an_empty_window():
    time, value = sine()
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 18e-9, 2e-9)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def growing_sine(tau, start, stop):
    """0.8 V sine whose envelope rises as 1 - exp(-t / tau) from start."""
    time = np.arange(0.0, stop, STEP)
    grow = np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)
    return time, 0.8 * grow * np.sin(2 * math.pi * F0 * time)


def test_startup_of_a_known_envelope():
    tau = 2e-9
    start = 5e-9
    time, value = growing_sine(tau, start, 60e-9)
    startup, final = measure.startup_time(time, value, start, 40e-9, 55e-9,
                                          span=1.0 / F0)
    assert final == pytest.approx(0.8, rel=2e-3)
    assert startup == pytest.approx(tau * math.log(10), abs=1.0 / F0)


def test_startup_counts_from_enable():
    tau = 2e-9
    time = np.arange(0.0, 60e-9, STEP)
    early = 0.8 * (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * F0 * time)
    late_start = 10e-9
    late = np.where(time > late_start, 1 - np.exp(-(time - late_start) / tau), 0)
    late = 0.8 * late * np.sin(2 * math.pi * F0 * time)
    first, _ = measure.startup_time(time, early, 0.0, 40e-9, 55e-9, 1.0 / F0)
    second, _ = measure.startup_time(time, late, late_start, 40e-9, 55e-9, 1.0 / F0)
    assert first == pytest.approx(second, abs=1.0 / F0)


def test_startup_to_a_given_final_swing():
    tau = 2e-9
    start = 5e-9
    time, value = growing_sine(tau, start, 30e-9)
    startup, final = measure.startup_time(time, value, start, None, None,
                                          span=1.0 / F0, final=0.8)
    assert final == 0.8
    assert startup == pytest.approx(tau * math.log(10), abs=1.0 / F0)

    # half the final swing is reached 3.2 times sooner than 90 % of it
    early, _ = measure.startup_time(time, value, start, None, None,
                                    span=1.0 / F0, final=0.8 / 0.9 * 0.5)
    assert early == pytest.approx(tau * math.log(2), abs=1.0 / F0)


def test_startup_to_a_given_final_refuses_a_start_past_the_run():
    time, value = sine()
    with pytest.raises(MeasureError):
        measure.startup_time(time, value, 1.0, None, None, 1.0 / F0, final=0.5)


def test_startup_refuses_a_window_past_the_run():
    time, value = sine()
    with pytest.raises(MeasureError):
        measure.startup_time(time, value, 0.0, 15e-9, 30e-9, 1.0 / F0)


def test_startup_refuses_a_dead_oscillator():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(MeasureError):
        measure.startup_time(time, np.zeros_like(time), 0.0, 10e-9, 19e-9, 1.0 / F0)


# ------------------------------------------------------------------------------
# Count reader
# ------------------------------------------------------------------------------

def test_word_is_read_msb_first():
    assert measure.read_word([1.2, 0.0, 0.0, 0.0], 1.2) == 8
    assert measure.read_word([0.0, 0.0, 0.0, 1.2], 1.2) == 1


def test_word_of_a_count():
    bits = [1.2 if bit == "1" else 0.0 for bit in format(211, "09b")]
    assert measure.read_word(bits, 1.2) == 211


def test_word_refuses_a_mid_level():
    with pytest.raises(MeasureError):
        measure.read_word([1.2, 0.6, 0.0], 1.2)


def test_word_refuses_nan_and_no_bits():
    with pytest.raises(MeasureError):
        measure.read_word([float("nan")], 1.2)
    with pytest.raises(MeasureError):
        measure.read_word([], 1.2)


# ------------------------------------------------------------------------------
# Calibration figures
# ------------------------------------------------------------------------------

def test_model_count_rounds_as_the_counter_reads():
    assert measure.model_count(5.3e9) == 212
    assert measure.model_count(5.26e9) == 210
    assert measure.model_count(5.2875e9) == 212
    assert measure.model_count(5.2874e9) == 211


def test_model_count_refuses_a_bad_frequency():
    with pytest.raises(MeasureError):
        measure.model_count(float("nan"))
    with pytest.raises(MeasureError):
        measure.model_count(-5.3e9)


def test_residual_in_both_directions():
    above = measure.residual_steps(5.34e9, 5.3e9, 5.34e9, 5.26e9)
    below = measure.residual_steps(5.26e9, 5.3e9, 5.26e9, 5.34e9)
    assert above == pytest.approx(0.5)
    assert below == pytest.approx(0.5)
    assert measure.residual_steps(5.38e9, 5.3e9, 5.38e9, 5.30e9) == pytest.approx(1.0)


def test_residual_refuses_a_zero_step():
    with pytest.raises(MeasureError):
        measure.residual_steps(5.3e9, 5.3e9, 5.3e9, 5.3e9)


def test_neighbour_lies_toward_the_target():
    assert measure.neighbour_code(7, 5.35e9, 5.3e9) == 8
    assert measure.neighbour_code(7, 5.25e9, 5.3e9) == 6
    assert measure.neighbour_code(15, 5.35e9, 5.3e9) == 14
    assert measure.neighbour_code(0, 5.25e9, 5.3e9) == 1


def test_neighbour_refuses_a_bad_code():
    with pytest.raises(MeasureError):
        measure.neighbour_code(16, 5.3e9, 5.3e9)
