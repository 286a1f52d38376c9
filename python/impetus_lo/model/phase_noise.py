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

Both slopes are fitted over steady states, each at its own tail current and
its own swing, because a noise current at 1 MHz moves the oscillator slowly
from one such state to the next. The frequency's slope at a fixed tail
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


def _series(name, values):
    if values is None or isinstance(values, str):
        raise ValueError("%s is missing" % name)
    values = [_finite(name, value) for value in values]
    if len(values) < 2:
        raise ValueError("%s needs at least two values, not %d" % (name, len(values)))
    return values


def _line(name, x, y):
    x = _series(name + " abscissa", x)
    y = _series(name, y)
    if len(x) != len(y):
        raise ValueError("%s has %d values for %d abscissae" % (name, len(y), len(x)))
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise ValueError("%s is taken at one abscissa only" % name)
    gradient = sum((u - mean_x) * (v - mean_y) for u, v in zip(x, y)) / spread
    return gradient, mean_y - gradient * mean_x


def slope(name, x, y):
    """Least-squares slope of y over x, two points or more."""
    return _line(name, x, y)[0]


def fit_slope(x, y):
    """Least-squares slope of y over x."""
    return slope("fitted values", x, y)


def ratio_db(measured, model):
    """Ratio of two sensitivities of one sign, in dB of their squares."""
    measured = _finite("measured sensitivity", measured)
    model = _finite("model sensitivity", model)
    if measured == 0 or model == 0:
        raise ValueError("a sensitivity of zero has no ratio in dB")
    if (measured > 0) != (model > 0):
        raise ValueError("the sensitivities have opposite signs (%g and %g)"
                         % (measured, model))
    return 20 * math.log10(measured / model)


def steady_state(amplitudes, conductances, frequencies):
    """Swing where the net conductance is zero, and the frequency there.

    The driven trials bracket or lie near the swing, so the conductance and
    the frequency are each fitted by a straight line over the amplitude.
    """
    by_swing, at_zero = _line("net conductance", amplitudes, conductances)
    if by_swing <= 0:
        raise ValueError("the net conductance does not rise with the swing, "
                         "so no swing is stable there")
    swing = -at_zero / by_swing
    gradient, intercept = _line("frequency", amplitudes, frequencies)
    return swing, intercept + gradient * swing


def tail_sweep(tails, trials):
    """Swing per ampere of tail current and frequency per volt of swing.

    tails holds the tail current of each level and trials, for each level,
    the (amplitudes, net conductances, frequencies) of its driven trials.
    The steady state of every level is found first, and both slopes are
    fitted over the levels.
    """
    tails = _series("tail current", tails)
    if trials is None or len(trials) != len(tails):
        raise ValueError("trials must hold one set for each of %d tail currents"
                         % len(tails))
    states = [steady_state(*level) for level in trials]
    swings = [state[0] for state in states]
    swing_slope = slope("swing", tails, swings)
    if swing_slope == 0:
        raise ValueError("the swing does not move with the tail current")
    frequency_slope = slope("frequency", tails, [state[1] for state in states])
    return swing_slope, frequency_slope / swing_slope


def tail_slopes(amplitudes, plain, raised, tail_step):
    """tail_sweep at two levels driven at the same amplitudes.

    plain and raised are pairs of (net conductance, frequency) lists, at the
    tail current and at the tail current raised by tail_step.
    """
    tail_step = _finite("tail step", tail_step)
    if tail_step == 0:
        raise ValueError("the tail step is zero")
    return tail_sweep([0.0, tail_step], [(amplitudes,) + tuple(plain),
                                         (amplitudes,) + tuple(raised)])


def tail_fm(density, swing_slope, frequency_slope):
    """Tail current density at the offset as an FM path (Hz per ampere)."""
    density = _density("tail current", _finite("tail current", density))
    swing_slope = _finite("swing sensitivity", swing_slope)
    frequency_slope = _finite("frequency sensitivity", frequency_slope)
    return TailFM(density, swing_slope * frequency_slope, swing_slope,
                  frequency_slope)


def needed_density(result, name, density, limit_dbc):
    """Density of a source at which the estimate just meets limit_dbc.

    density is the source's density in result. Its term goes with the
    density squared and every other term is held. Zero means that the
    other terms alone exceed the limit.
    """
    density = _density(name, _finite(name, density))
    if name not in result.terms:
        raise ValueError("no term %s in the estimate" % name)
    term = result.terms[name]
    if not term > 0:
        raise ValueError("the term %s is zero, so its density is unknown" % name)
    limit = 10 ** (_finite("limit", limit_dbc) / 10)
    others = sum(value for key, value in result.terms.items() if key != name)
    if others >= limit:
        return 0.0
    return density * math.sqrt((limit - others) / term)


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
