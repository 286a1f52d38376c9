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


def leeson(inductance, q_loaded, frequency, swing, offset, currents=None,
           voltages=None, temperature=300.15):
    """Phase noise in dBc/Hz at offset, with the share of each source.

    currents maps a name to a current density (A/rtHz). voltages maps a name
    to a pair of a voltage density (V/rtHz at offset) and its tuning
    sensitivity (Hz/V). The tank's loss enters as the current 'tank'.
    """
    inductance = _positive("inductance", inductance)
    q_loaded = _positive("loaded Q", q_loaded)
    frequency = _positive("frequency", frequency)
    swing = _positive("swing", swing)
    offset = _positive("offset", offset)
    temperature = _positive("temperature", temperature)
    currents = dict(currents or {})
    voltages = dict(voltages or {})
    if "tank" in currents or "tank" in voltages:
        raise ValueError("the name tank is kept for the tank's own loss")
    if set(currents) & set(voltages):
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
    for name, (density, sensitivity) in voltages.items():
        density = _density(name, density)
        sensitivity = float(sensitivity)
        if not math.isfinite(sensitivity):
            raise ValueError("sensitivity of %s must be finite" % name)
        terms[name] = sensitivity ** 2 * density ** 2 / (2 * offset ** 2)

    total = sum(terms.values())
    shares = {name: 100 * term / total for name, term in terms.items()}
    return PhaseNoise(10 * math.log10(total), shares, terms)
