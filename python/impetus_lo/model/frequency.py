# ------------------------------------------------------------------------------
# frequency.py  Frequency per code with its large-signal terms
# ------------------------------------------------------------------------------

"""Oscillation frequency of the tank at a bank code.

    f = f_ac * (1 - dC / (2 C)) * (1 + df_G / f)

f_ac is the AC resonance of the extracted tank with vco_core at its bias
point. dC is the swing-averaged capacitance of each block less its
small-signal value, from runs that drive the blocks with the corner's swing
through a floating source in place of the inductor. df_G / f is the
Groszkowski shift from the tank's loaded Q and the harmonics of the core
current in those runs:

    df_G / f = -1 / (2 Q^2) * sum_n n^2 / (n^2 - 1) * (I_n / I_1)^2

I_1 is the core's fundamental current in phase with the tank voltage, the
part that supplies the tank's loss. The core's whole fundamental is 1.5 to
2.4 times larger, because most of it charges the pairs' capacitance.

Each code has its own swing, the amplitude at which the blocks' in-phase
fundamental current cancels the inductor's loss (describing function), found
from driven trials at that code. No run here is an oscillating transient.
"""

import math
import os

import numpy as np

from .. import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))

BLOCKS = ("core", "bank", "varactor", "buffer")
CODES = tuple(range(16))
HARMONICS = range(2, 8)

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

AC_START = 3.5e9
AC_STOP = 7.5e9
AC_POINTS = 4001

RAMP_PERIODS = 15
SETTLE_PERIODS = 60
FOURIER_PERIODS = 20
STEPS_PER_PERIOD = 60

# Swing search: every code starts from the same pair of amplitudes and steps
# outward until its net conductance changes sign between two trials.
SWING_TRIALS = (0.60, 0.80)
SWING_STEP = 0.15
SWING_LIMITS = (0.25, 1.25)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def tank(inductor):
    """Tank of tank_ac.cir with an ammeter in each block's tank lines."""
    lines = [
        "vdd    vdd  0 {vdd}",
        "ven    en_s 0 {vdd}",
        "ren    en_s en 100",
        "iref   0 iref 50u",
        "xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias",
        "xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter",
        "rdiv   ib_div 0 10k",
        "rc2c   ib_c2c 0 20k",
        "xcore  core_p core_n nbias ngate iref cmb cmb en vdd 0 vco_core",
        "xbank  bank_p bank_n b0 b1 b2 b3 b0n b1n b2n b3n 0 cap_bank",
        "xvar   varactor_p varactor_n vctrl 0 en vdd 0 varactor",
        "xbuf   buffer_p buffer_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer",
        "clop   lo_p 0 40f",
        "clon   lo_n 0 40f",
        "vb0    b0  0 {vdd*(code - 2*floor(code/2))}",
        "vb1    b1  0 {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vb2    b2  0 {vdd*(floor(code/4) - 2*floor(code/8))}",
        "vb3    b3  0 {vdd*floor(code/8)}",
        "vb0n   b0n 0 {vdd - vdd*(code - 2*floor(code/2))}",
        "vb1n   b1n 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}",
        "vb2n   b2n 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}",
        "vb3n   b3n 0 {vdd - vdd*floor(code/8)}",
        "vtune  vt 0 {vtune_dc}",
        "rtune  vt vctrl 1k",
    ]
    for block in BLOCKS:
        lines.append("vam_%s_p tank_p %s_p 0" % (block, block))
        lines.append("vam_%s_n tank_n %s_n 0" % (block, block))
    if inductor:
        lines += ["vam_ind_p tank_p ind_p 0",
                  "vam_ind_n tank_n ind_n 0",
                  "xind   ind_p ind_n ind_tank"]
    return lines


def currents(blocks):
    return ["i(vam_%s_p) i(vam_%s_n)" % (block, block) for block in blocks]


def hot_model_fix(path):
    """Keep the svaricap's well diode finite when hot (see wake.py).

    reset reloads the devices, so this follows every reset.
    """
    return ["altermod %s.xc%d:dsubw tlevc=1" % (path, index) for index in (3, 4)]


# ------------------------------------------------------------------------------
# AC resonance and small-signal admittances
# ------------------------------------------------------------------------------

def ac_tank(codes, vtune, rf, name):
    """AC resonance of each code and every block's admittance there.

    A differential current drives the tank, so the resonance is where the
    tank voltage turns real. Each block's admittance is its differential
    current over the differential voltage.
    """
    folder = spice.work_dir()
    control = []
    for code in codes:
        path = os.path.join(folder, "%s_%d.txt" % (name, code))
        control += [
            "alterparam code=%d" % code,
            "reset",
        ] + hot_model_fix("xvar") + [
            "ac lin %d %g %g" % (AC_POINTS, AC_START, AC_STOP),
            "wrdata %s v(tank_p) v(tank_n) %s" % (
                path, " ".join(currents(BLOCKS + ("ind",)))),
        ]
    deck = "\n".join(
        ["* tank admittances at the bias point",
         spice.corner_header(rf=rf),
         ".param code=%d" % codes[0],
         ".param vtune_dc=%.6g" % vtune]
        + tank(inductor=True)
        + ["iacp   0 tank_p dc 0 ac 0.5",
           "iacn   0 tank_n dc 0 ac -0.5",
           ".control"] + control + [".endc", ".end"])
    spice.run(deck, name)

    results = {}
    for code in codes:
        data = np.loadtxt(os.path.join(folder, "%s_%d.txt" % (name, code)))
        results[code] = small_signal(data)
    return results


def complex_columns(data, first):
    """wrdata of a complex vector: frequency, real, imaginary."""
    return data[:, first + 1] + 1j * data[:, first + 2]


def small_signal(data):
    freq = data[:, 0]
    v_diff = complex_columns(data, 0) - complex_columns(data, 3)

    # resonance where the tank voltage turns from inductive to capacitive
    crossing = np.nonzero((v_diff.imag[:-1] > 0) & (v_diff.imag[1:] <= 0))[0]
    if crossing.size != 1:
        raise spice.SimulationError("%d resonances in the AC sweep" % crossing.size)
    k = crossing[0]
    share = v_diff.imag[k] / (v_diff.imag[k] - v_diff.imag[k + 1])
    f_ac = freq[k] + share * (freq[k + 1] - freq[k])

    admittance = {}
    for index, block in enumerate(BLOCKS + ("ind",)):
        i_p = complex_columns(data, 6 + 6 * index)
        i_n = complex_columns(data, 9 + 6 * index)
        y = (i_p - i_n) / 2 / v_diff
        admittance[block] = (np.interp(f_ac, freq, y.real)
                             + 1j * np.interp(f_ac, freq, y.imag))
    return {"f_ac": f_ac, "y": admittance}


# ------------------------------------------------------------------------------
# Driven runs at the swing
# ------------------------------------------------------------------------------

def driven_tank(points, vtune, rf, name):
    """Blocks driven by A sin(2 pi f t) between the tank lines.

    points is a list of (code, frequency, amplitude). The amplitude ramps
    up over RAMP_PERIODS, the bias loops settle over SETTLE_PERIODS and the
    last FOURIER_PERIODS give each block's fundamental and the core
    current's harmonics.
    """
    folder = spice.work_dir()
    control = []
    for index, (code, freq, amplitude) in enumerate(points):
        period = 1.0 / freq
        stop = (RAMP_PERIODS + SETTLE_PERIODS + FOURIER_PERIODS) * period
        start = stop - FOURIER_PERIODS * period
        step = period / STEPS_PER_PERIOD
        path = os.path.join(folder, "%s_%d.txt" % (name, index))
        control += [
            "alterparam code=%d" % code,
            "alterparam freq=%.9g" % freq,
            "alterparam amplitude=%.6g" % amplitude,
            "reset",
        ] + hot_model_fix("xvar") + [
            "tran %.4g %.6g %.6g %.4g" % (step, stop, start, step),
            "linearize v(tank_p) v(tank_n) %s" % " ".join(currents(BLOCKS)),
            "wrdata %s v(tank_p) v(tank_n) %s" % (path, " ".join(currents(BLOCKS))),
            "destroy all",
        ]
    ramp = RAMP_PERIODS
    deck = "\n".join(
        ["* tank blocks driven at the swing",
         spice.corner_header(rf=rf),
         ".param code=%d freq=%.9g amplitude=%.6g" % points[0],
         ".param vtune_dc=%.6g" % vtune]
        + tank(inductor=False)
        + ["bdrv   tank_p tank_n v = amplitude * min(time * freq / %d, 1)"
           " * sin(2 * pi * freq * time)" % ramp,
           ".option method=trap klu",
           ".save v(tank_p) v(tank_n) " + " ".join(currents(BLOCKS)),
           ".control"] + control + [".endc", ".end"])
    spice.run(deck, name)

    results = []
    for index, (code, freq, amplitude) in enumerate(points):
        data = np.loadtxt(os.path.join(folder, "%s_%d.txt" % (name, index)))
        results.append(large_signal(data, freq))
    return results


def fourier(time, value, freq, harmonic):
    """Complex amplitude of one harmonic over whole periods."""
    weight = np.exp(-2j * math.pi * harmonic * freq * time)
    return 2 * np.trapezoid(value * weight, time) / (time[-1] - time[0])


def large_signal(data, freq):
    # wrdata puts a time column before every vector
    time = data[:, 0]
    v_diff = data[:, 1] - data[:, 3]
    v1 = fourier(time, v_diff, freq, 1)

    admittance = {}
    harmonics = {}
    for index, block in enumerate(BLOCKS):
        i_diff = (data[:, 5 + 4 * index] - data[:, 7 + 4 * index]) / 2
        i1 = fourier(time, i_diff, freq, 1)
        admittance[block] = i1 / v1
        if block == "core":
            harmonics = harmonic_ratios(time, i_diff, v1, freq)
    return {"amplitude": abs(v1), "y": admittance, "harmonics": harmonics}


def in_phase(current, voltage):
    """Magnitude of a fundamental current's part in phase with the voltage."""
    return abs((current * voltage.conjugate()).real) / abs(voltage)


def harmonic_ratios(time, current, v1, freq):
    """Harmonics of a current over its in-phase fundamental."""
    i1 = fourier(time, current, freq, 1)
    supplied = in_phase(i1, v1)
    if not supplied > 1e-3 * abs(i1):
        raise spice.SimulationError("the core current has no in-phase fundamental")
    return {n: abs(fourier(time, current, freq, n)) / supplied for n in HARMONICS}


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def capacitance(y, freq):
    return y.imag / (2 * math.pi * freq)


def tank_capacitance(small):
    """Small-signal capacitance across the inductor, every block."""
    return sum(capacitance(small["y"][block], small["f_ac"]) for block in BLOCKS)


def loaded_q(small):
    """Q of the tank's passive loss, the core left out.

    The core's in-phase current supplies exactly this loss in steady state,
    so its own resistive parts count with the core.
    """
    omega = 2 * math.pi * small["f_ac"]
    loss = sum(small["y"][block].real for block in BLOCKS + ("ind",) if block != "core")
    return omega * tank_capacitance(small) / loss


def groszkowski(q, harmonics):
    """Relative shift of the frequency by the current's harmonics."""
    return -sum(n * n / (n * n - 1.0) * ratio ** 2
                for n, ratio in harmonics.items()) / (2 * q * q)


def net_conductance(small, large):
    """In-phase fundamental current over voltage of blocks and inductor."""
    return sum(large["y"][block].real for block in BLOCKS) + small["y"]["ind"].real


def swing_from(small, trials):
    """Amplitude at which the net conductance crosses zero."""
    amplitude = np.array([large["amplitude"] for large in trials])
    conductance = np.array([net_conductance(small, large) for large in trials])
    order = np.argsort(amplitude)
    amplitude, conductance = amplitude[order], conductance[order]
    crossing = np.nonzero((conductance[:-1] < 0) & (conductance[1:] >= 0))[0]
    if crossing.size == 0:
        raise spice.SimulationError(
            "the core's conductance does not cancel the tank loss between "
            "%.2f and %.2f V" % (amplitude[0], amplitude[-1]))
    k = crossing[0]
    share = -conductance[k] / (conductance[k + 1] - conductance[k])
    return amplitude[k] + share * (amplitude[k + 1] - amplitude[k])


def terms(small, large):
    """Large-signal terms of one code, each as printed."""
    f_ac = small["f_ac"]
    c_tank = tank_capacitance(small)
    delta = {block: capacitance(large["y"][block], f_ac)
             - capacitance(small["y"][block], f_ac) for block in BLOCKS}
    c_shift = -sum(delta.values()) / (2 * c_tank)
    q = loaded_q(small)
    g_shift = groszkowski(q, large["harmonics"])
    return {
        "f_ac": f_ac,
        "c_tank": c_tank,
        "delta_c": delta,
        "q": q,
        "harmonics": large["harmonics"],
        "capacitance_shift": c_shift,
        "groszkowski_shift": g_shift,
        "frequency": f_ac * (1 + c_shift) * (1 + g_shift),
    }


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def supply():
    return float(os.environ["SIGNOFF_VDD"])


def bracket_side(small, trials):
    """+1 or -1 where the swing lies above or below every trial, else 0."""
    conductance = [net_conductance(small, large) for large in trials]
    if all(value < 0 for value in conductance):
        return 1
    if all(value >= 0 for value in conductance):
        return -1
    return 0


def swings(small, codes, vtune, rf):
    """Each code's swing, from driven trials at that code."""
    trials = {code: [] for code in codes}
    pending = {code: list(SWING_TRIALS) for code in codes}
    run = 0
    while pending:
        points = [(code, small[code]["f_ac"], amplitude)
                  for code in codes for amplitude in pending.get(code, [])]
        results = driven_tank(points, vtune, rf, "swing_driven_%d" % run)
        for (code, _, amplitude), large in zip(points, results):
            large["drive"] = amplitude
            trials[code].append(large)
        run += 1

        pending = {}
        for code in codes:
            side = bracket_side(small[code], trials[code])
            if side == 0:
                continue
            driven = [large["drive"] for large in trials[code]]
            amplitude = max(driven) + SWING_STEP if side > 0 else min(driven) - SWING_STEP
            if not SWING_LIMITS[0] <= amplitude <= SWING_LIMITS[1]:
                raise spice.SimulationError(
                    "code %d: no swing between %.2f and %.2f V"
                    % (code, SWING_LIMITS[0], SWING_LIMITS[1]))
            pending[code] = [amplitude]
    return {code: swing_from(small[code], trials[code]) for code in codes}


def frequencies(codes=CODES, rf=True, vtune=None):
    """Model frequency and its terms at each code, each at its own swing."""
    vtune = supply() / 2 if vtune is None else vtune
    codes = list(codes)
    small = ac_tank(codes, vtune, rf, "model_ac")

    swing = swings(small, codes, vtune, rf)

    large = driven_tank([(code, small[code]["f_ac"], swing[code]) for code in codes],
                        vtune, rf, "model_driven")
    model = {}
    for code, result in zip(codes, large):
        model[code] = terms(small[code], result)
        model[code]["swing"] = swing[code]
    return swing, model


def print_terms(swing, model, prefix=""):
    for code, term in model.items():
        label = "%scode%d_" % (prefix, code)
        print("%sswing_mv = %.1f" % (label, swing[code] * 1e3))
        print("%sf_ac_ghz = %.5f" % (label, term["f_ac"] / 1e9))
        print("%sc_tank_ff = %.2f" % (label, term["c_tank"] * 1e15))
        for block, value in term["delta_c"].items():
            print("%sdc_%s_ff = %.3f" % (label, block, value * 1e15))
        print("%sq_loaded = %.2f" % (label, term["q"]))
        print("%si3_ratio = %.4f" % (label, term["harmonics"][3]))
        print("%scap_shift_pct = %.4f" % (label, term["capacitance_shift"] * 100))
        print("%sgroszkowski_pct = %.4f" % (label, term["groszkowski_shift"] * 100))
        print("%sf_model_ghz = %.5f" % (label, term["frequency"] / 1e9))
