# ------------------------------------------------------------------------------
# test_phase_noise.py  Known-answer tests of the Leeson estimate
# ------------------------------------------------------------------------------

import math

import pytest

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
