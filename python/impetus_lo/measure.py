# ------------------------------------------------------------------------------
# measure.py  Frequency, envelope, start-up and count measures
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 3:
        raise MeasureError("waveform has fewer than 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    """Interpolated times at which value rises through level."""
    time, value = _waveform(time, value)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop, level=0.0):
    """Mean frequency over whole periods between start and stop."""
    if not stop > start:
        raise MeasureError("window must have stop after start")
    edges = rising_crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError("fewer than 3 rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(time, value, start, stop):
    """Frequency from start to stop, and over its first and second halves.

    The halves show whether the span is settled.
    """
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError("window must be finite")
    time, value = _waveform(time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform"
                           % (start, stop))
    middle = (start + stop) / 2
    return (frequency(time, value, start, stop),
            frequency(time, value, start, middle),
            frequency(time, value, middle, stop))


# ------------------------------------------------------------------------------
# Envelope and start-up
# ------------------------------------------------------------------------------

def envelope(time, value, span):
    """Peak of |value| over the span that ends at each sample."""
    time, value = _waveform(time, value)
    if span <= 0:
        raise MeasureError("span must be positive")
    magnitude = np.abs(value)
    first = np.searchsorted(time, time - span, side="left")
    peak = np.empty_like(magnitude)
    for index in range(magnitude.size):
        peak[index] = magnitude[first[index]:index + 1].max()
    return peak


def startup_time(time, value, start, final_start, final_stop, span,
                 fraction=0.9, final=None):
    """Time from start until the envelope first reaches fraction of final.

    The final value is the mean envelope between final_start and final_stop,
    or final where it is given (a settled swing from another run), and then
    the window is not used.
    """
    time, value = _waveform(time, value)
    peak = envelope(time, value, span)
    if final is None:
        if not start < final_start < final_stop <= time[-1]:
            raise MeasureError("start, final window and waveform do not fit")
        window = (time >= final_start) & (time <= final_stop)
        final = peak[window].mean()
    elif not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the waveform")
    if final <= 0:
        raise MeasureError("no oscillation in the final window")
    reached = np.nonzero((time >= start) & (peak >= fraction * final))[0]
    if reached.size == 0:
        raise MeasureError("envelope never reaches the fraction of final")
    return time[reached[0]] - start, final


# ------------------------------------------------------------------------------
# Digital words
# ------------------------------------------------------------------------------

def read_word(levels, supply):
    """Unsigned integer from bit voltages, most significant bit first.

    A level between 30 % and 70 % of the supply is no valid bit.
    """
    if supply <= 0:
        raise MeasureError("supply must be positive")
    if len(levels) == 0:
        raise MeasureError("no bits given")
    word = 0
    for level in levels:
        level = float(level)
        if not math.isfinite(level):
            raise MeasureError("bit level is not a number")
        if level >= 0.7 * supply:
            bit = 1
        elif level <= 0.3 * supply:
            bit = 0
        else:
            raise MeasureError("bit level %.3f V is neither 0 nor 1" % level)
        word = 2 * word + bit
    return word


# ------------------------------------------------------------------------------
# Calibration figures
# ------------------------------------------------------------------------------

def model_count(resonance_hz, window_s=40e-9):
    """Count of one window as the counter reads it: f times 40 ns, rounded."""
    if not (math.isfinite(resonance_hz) and resonance_hz > 0):
        raise MeasureError("resonance must be a positive frequency")
    return int(math.floor(resonance_hz * window_s + 0.5))


def residual_steps(final_hz, target_hz, final_code_hz, neighbour_hz):
    """Distance of the final frequency from the target in band steps.

    The step is that between the final code and its neighbour on the side
    of the target, both from the tank's AC resonance.
    """
    for value in (final_hz, target_hz, final_code_hz, neighbour_hz):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError("frequencies must be positive and finite")
    step = abs(final_code_hz - neighbour_hz)
    if step == 0:
        raise MeasureError("band step is zero")
    return abs(final_hz - target_hz) / step


def neighbour_code(final_code, final_hz, target_hz):
    """Code next to the final one on the side of the target frequency.

    A higher code lowers the frequency.
    """
    if not 0 <= final_code <= 15:
        raise MeasureError("code outside 0 to 15")
    neighbour = final_code + 1 if final_hz > target_hz else final_code - 1
    if neighbour < 0 or neighbour > 15:
        neighbour = final_code - 1 if neighbour > 15 else final_code + 1
    return neighbour
