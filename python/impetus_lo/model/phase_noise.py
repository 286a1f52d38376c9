# ------------------------------------------------------------------------------
# phase_noise.py  Leeson estimate of the oscillator's phase noise
# ------------------------------------------------------------------------------

"""Phase noise at an offset from noise densities at the bias point.

Every current source i_k (A/rtHz, differential, in parallel with the tank)
is taken through Leeson's tank response, the tank's own loss included:

    L_k = i_k^2 * Rp^2 / V^2 * (1 + (f0 / (2 Q fm))^2)
    i_tank^2 = 4 k T / Rp,    Rp = Q * 2 pi f0 * L

V is the peak differential swing. Each voltage v_j (V/rtHz at fm) on a
node that tunes the oscillator by K_j (Hz/V) adds narrow-band FM:

    L_j = K_j^2 * v_j^2 / (2 fm^2)

The tail current's noise at fm enters the same way. The core is current
limited, so it moves the swing, and the swing moves the frequency through
the swing-averaged capacitance and the Groszkowski shift:

    K_tail = dV/dI_tail * df/dV

Both slopes are taken between two steady states, each at its own tail current
and its own swing, because a noise current at 1 MHz moves the oscillator
slowly from one such state to the next. The frequency's slope at a fixed tail
current would describe a tank driven past its own swing, whose core current
clips harder and whose Groszkowski shift grows, which no tail noise does.

L(fm) = 10 log10(sum), and each term's share is its part of the sum. The
densities are stationary ones from .noise, because ngspice has no periodic
noise analysis, so this is an estimate and not a periodic noise result.
"""

import math
from collections import namedtuple

BOLTZMANN = 1.380649e-23

# Tail noise near 2 f0 is mixed onto both sides of the carrier by the
# switching pairs. For hard switching the square wave's fundamental and
# third harmonic give correlated sidebands whose phase part is 16/(9 pi^2)
# of the tail density for one pair. Both pairs of the complementary core
# carry the tail current, which doubles the amplitude.
TAIL_FOLDING = 4 * 16 / (9 * math.pi ** 2)

PhaseNoise = namedtuple("PhaseNoise", "dbc shares terms")
TailFM = namedtuple("TailFM", "density sensitivity swing_slope frequency_slope")


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError("%s must be positive and finite, not %r" % (name, value))
    return value


def _density(name, value):
    value = float(value)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError("density %s must be finite and not negative" % name)
    return value


def parallel_resistance(inductance, q_loaded, frequency):
    return q_loaded * 2 * math.pi * frequency * inductance


def loaded_q(conductance, inductance, frequency):
    """Q of the tank whose losses add up to conductance at frequency."""
    conductance = _positive("loss conductance", conductance)
    return 1 / (conductance * 2 * math.pi * frequency * inductance)


def folded_tail(density):
    """Tail density near 2 f0 as an equivalent current at the tank."""
    return _density("tail", density) * math.sqrt(TAIL_FOLDING)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s is missing or not a number: %r" % (name, value))
    if not math.isfinite(value):
        raise ValueError("%s must be finite, not %r" % (name, value))
    return value


def _pair(name, values):
    values = [_finite(name, value) for value in values]
    if len(values) != 2:
        raise ValueError("%s needs exactly two values, not %d" % (name, len(values)))
    return values


def slope(name, x, y):
    """Slope of y over x between two points."""
    x0, x1 = _pair(name + " abscissa", x)
    y0, y1 = _pair(name, y)
    if x1 == x0:
        raise ValueError("%s is taken at one abscissa twice" % name)
    return (y1 - y0) / (x1 - x0)


def steady_state(amplitudes, conductances, frequencies):
    """Swing where the net conductance is zero, and the frequency there.

    The two driven trials bracket or lie near the swing, so both are
    interpolated linearly.
    """
    by_swing = slope("net conductance", amplitudes, conductances)
    if by_swing <= 0:
        raise ValueError("the net conductance does not rise with the swing, "
                         "so no swing is stable there")
    swing = amplitudes[0] - conductances[0] / by_swing
    frequency = frequencies[0] + slope("frequency", amplitudes, frequencies) \
        * (swing - amplitudes[0])
    return swing, frequency


def tail_slopes(amplitudes, plain, raised, tail_step):
    """Swing per ampere of tail current and frequency per volt of swing.

    plain and raised are pairs of (net conductance, frequency) lists at the
    same two drive amplitudes, at the tail current and at the tail current
    raised by tail_step.
    """
    tail_step = _finite("tail step", tail_step)
    if tail_step == 0:
        raise ValueError("the tail step is zero")
    swing_0, frequency_0 = steady_state(amplitudes, *plain)
    swing_1, frequency_1 = steady_state(amplitudes, *raised)
    if swing_1 == swing_0:
        raise ValueError("the swing does not move with the tail current")
    return ((swing_1 - swing_0) / tail_step,
            (frequency_1 - frequency_0) / (swing_1 - swing_0))


def tail_fm(density, swing_slope, frequency_slope):
    """Tail current density at the offset as an FM path (Hz per ampere)."""
    density = _density("tail current", _finite("tail current", density))
    swing_slope = _finite("swing sensitivity", swing_slope)
    frequency_slope = _finite("frequency sensitivity", frequency_slope)
    return TailFM(density, swing_slope * frequency_slope, swing_slope,
                  frequency_slope)


def fm_term(density, sensitivity, offset):
    """Narrow-band FM of a density at offset, sensitivity in Hz per unit."""
    return sensitivity ** 2 * density ** 2 / (2 * offset ** 2)


def leeson(inductance, q_loaded, frequency, swing, offset, currents=None,
           voltages=None, temperature=300.15, modulations=None):
    """Phase noise in dBc/Hz at offset, with the share of each source.

    currents maps a name to a current density (A/rtHz). voltages maps a name
    to a pair of a voltage density (V/rtHz at offset) and its tuning
    sensitivity (Hz/V). modulations does the same for any other quantity
    (a TailFM, for one). The tank's loss enters as the current 'tank'.
    """
    inductance = _positive("inductance", inductance)
    q_loaded = _positive("loaded Q", q_loaded)
    frequency = _positive("frequency", frequency)
    swing = _positive("swing", swing)
    offset = _positive("offset", offset)
    temperature = _positive("temperature", temperature)
    currents = dict(currents or {})
    voltages = dict(voltages or {})
    modulations = dict(modulations or {})
    names = list(currents) + list(voltages) + list(modulations)
    if "tank" in names:
        raise ValueError("the name tank is kept for the tank's own loss")
    if len(set(names)) != len(names):
        raise ValueError("a source name is given twice")

    # tank response
    resistance = parallel_resistance(inductance, q_loaded, frequency)
    selectivity = 1 + (frequency / (2 * q_loaded * offset)) ** 2
    gain = resistance ** 2 / swing ** 2 * selectivity

    # current sources
    terms = {"tank": 4 * BOLTZMANN * temperature / resistance * gain}
    for name, density in currents.items():
        terms[name] = _density(name, density) ** 2 * gain

    # FM paths
    paths = list(voltages.items()) + [(name, (path[0], path[1]))
                                      for name, path in modulations.items()]
    for name, (density, sensitivity) in paths:
        density = _density(name, density)
        sensitivity = _finite("sensitivity of %s" % name, sensitivity)
        terms[name] = fm_term(density, sensitivity, offset)

    total = sum(terms.values())
    shares = {name: 100 * term / total for name, term in terms.items()}
    return PhaseNoise(10 * math.log10(total), shares, terms)
