# ------------------------------------------------------------------------------
# noise.py  Phase noise at 1 MHz from 5.5 GHz
# ------------------------------------------------------------------------------

import contextlib
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo import spice  # noqa: E402
from impetus_lo.model import frequency, phase_noise  # noqa: E402
from impetus_lo.wake import hot_model_fix, supply  # noqa: E402

TARGET = 5.5e9
OFFSET = 1e6
TUNE_MARGIN = 0.2
TUNE_STEP = 0.05
KICK_STOP = 10e-9
SWING_FROM = 7.5e-9
TRIAL_SPREAD = 0.04
TAIL_STEP = 10e-6

PAIRS = ["n.xcore.xm%d.nsg13_lv_%smos" % (index, kind)
         for index, kind in ((1, "n"), (2, "n"), (3, "p"), (4, "p"))]
TAIL = "n.xcore.xm5.nsg13_lv_nmos"

# ------------------------------------------------------------------------------
# Tank at its bias point
# ------------------------------------------------------------------------------
# The tank of tank_ac.cir, with the tune node driven through tune_hold as in
# the macro. The loop filter is an ideal source: its own noise belongs to the
# loop. The shorts hold both tank lines at AC ground for the device noise and
# stay open (1 aF) otherwise.
NETLIST = """
vdd    vdd  0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 100
iref   0 iref 50u
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k

xind   tank_p tank_n ind_tank
xcore  tank_p tank_n nbias nbias iref cmb cmb en vdd 0 vco_core
xbank  tank_p tank_n b0 b1 b2 b3 b0n b1n b2n b3n 0 cap_bank
xvar   tank_p tank_n vctrl 0 en vdd 0 varactor
xhold  vtune 0 en enb vctrl vdd 0 tune_hold
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd 0 lo_buffer
clop   lo_p 0 40f
clon   lo_n 0 40f

vb0    b0  0 0
vb1    b1  0 0
vb2    b2  0 0
vb3    b3  0 0
vb0n   b0n 0 {vdd}
vb1n   b1n 0 {vdd}
vb2n   b2n 0 {vdd}
vb3n   b3n 0 {vdd}
vloop  vtune 0 dc {vdd/2} ac 1

* differential drive and a 0.1 pC kick for the swing run
iacp   0 tank_p dc 0 ac 0.5
iacn   0 tank_n dc 0 ac -0.5
ikick  tank_n tank_p pulse(0 2m 0 10p 10p 40p 1)

* tank lines to AC ground, with ammeters
vsp    tank_p short_p 0
vsn    tank_n short_n 0
cshp   short_p 0 1a
cshn   short_n 0 1a
hsp    sense_p 0 vsp 1
hsn    sense_n 0 vsn 1
hsm    sense_m 0 vsn -1

* a current into the tail's reference, for the swing's sensitivity
itail  0 nbias dc 0

* gate common mode, and a current that moves the gate bias
igate  0 xvar.gate_bias dc 0
egp    gate_half 0 xvar.gate_p 0 0.5
egn    gate_cm gate_half xvar.gate_n 0 0.5

.option method=trap
"""


# KLU breaks .noise, so the sparse solver is named. Direct iteration fails on
# every operating point of this tank and spends the header's 5000 iterations
# (about 4 s) before gmin stepping, so gmin stepping starts at once.
def deck(title, control):
    return "\n".join(["* " + title, spice.corner_header(), NETLIST, ".control",
                      "option sparse", "option noopiter"]
                     + hot_model_fix("xvar") + control + [".endc", ".end"])


def code_lines(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd * ((code >> bit) & 1)
        lines.append("alter vb%d dc = %g" % (bit, level))
        lines.append("alter vb%dn dc = %g" % (bit, vdd - level))
    return lines


def resonance_lines(name, start, stop, points):
    return [
        "ac lin %d %g %g" % (points, start, stop),
        "let zim = imag(v(tank_p) - v(tank_n))",
        "meas ac %s when zim=0 fall=1" % name,
        'echo "%s = $&%s"' % (name, name),
    ]


# ------------------------------------------------------------------------------
# Code and tuning voltage for the target
# ------------------------------------------------------------------------------

def band_centres(vdd):
    control = []
    for code in range(16):
        control += code_lines(code, vdd)
        control += resonance_lines("f_code%d" % code, 4e9, 7e9, 301)
        control.append("destroy")
    names = ["f_code%d" % code for code in range(16)]
    figures, _ = spice.run(deck("band centres", control), "noise_bands",
                           expect=names)
    return np.array([figures[name] for name in names])


def tuning_curve(code, vdd):
    levels = np.arange(TUNE_MARGIN, vdd - TUNE_MARGIN + 1e-9, TUNE_STEP)
    control = code_lines(code, vdd)
    for index, level in enumerate(levels):
        control.append("alter vloop dc = %g" % level)
        control += resonance_lines("f_tune%d" % index, TARGET - 0.5e9,
                                   TARGET + 0.5e9, 201)
        control.append("destroy")
    names = ["f_tune%d" % index for index in range(len(levels))]
    figures, _ = spice.run(deck("tuning curve at code %d" % code, control),
                           "noise_tuning", expect=names)
    return levels, np.array([figures[name] for name in names])


def operating_point(vdd):
    """Code nearest the target at mid-supply, and the tuning voltage."""
    centres = band_centres(vdd)
    code = int(np.argmin(np.abs(centres - TARGET)))
    levels, frequencies = tuning_curve(code, vdd)
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError("tuning curve at code %d is not rising" % code)
    tune = float(np.interp(TARGET, frequencies, levels))
    slope = np.gradient(frequencies, levels)
    kvco = float(np.interp(tune, levels, slope))
    return code, tune, kvco


# ------------------------------------------------------------------------------
# Raw noise files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a one-point ASCII raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, values = [], []
    start = lines.index("Variables:") + 1
    stop = lines.index("Values:")
    for line in lines[start:stop]:
        names.append(line.split("\t")[2])
    for line in lines[stop + 1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if len(values) != len(names):
        raise spice.SimulationError("%s holds more than one point" % path)
    return dict(zip(names, values))


def contribution(vectors, device, path):
    key = "onoise_" + device
    if key not in vectors:
        raise spice.SimulationError("no %s in %s" % (key, path))
    return vectors[key]


# ------------------------------------------------------------------------------
# Tank, devices and FM paths at the operating point
# ------------------------------------------------------------------------------

def measure_tank(code, tune, vdd):
    folder = spice.work_dir()
    raw = {name: os.path.join(folder, "noise_%s.raw" % name)
           for name in ("devices", "tail", "tune", "gate", "tail_own",
                        "tail_gate")}
    control = code_lines(code, vdd) + [
        "alter vloop dc = %g" % tune,
        "set filetype=ascii",
        "op",
        "let gm_n = @%s[gm]" % PAIRS[0],
        "let gm_p = @%s[gm]" % PAIRS[2],
        "let inductance = @l.xind.l1[inductance]",
        "let gate_v0 = v(gate_cm)",
        "let tail_i0 = @%s[ids]" % TAIL,
        "let tail_gm = @%s[gm]" % TAIL,
        'echo "gm_n = $&gm_n"',
        'echo "gm_p = $&gm_p"',
        'echo "inductance = $&inductance"',
        'echo "gate_v0 = $&gate_v0"',
        'echo "tail_i0 = $&tail_i0"',
        'echo "tail_gm = $&tail_gm"',
    ] + resonance_lines("fres", TARGET - 0.3e9, TARGET + 0.3e9, 601) + [
        "let y = 1/(2*(v(tank_p) - v(tank_n)))",
        "let y_real = real(y)",
        "let coupling = real(v(xcore.gate_p)/v(tank_n))",
        "meas ac g_net find y_real at=fres",
        "meas ac h_p find coupling at=fres",
        'echo "g_net = $&g_net"',
        'echo "h_p = $&h_p"',
        "destroy",

        # gate sensitivity, both gates raised by about 25 mV
        "alter igate dc = 20n",
        "op",
        "let gate_v1 = v(gate_cm)",
        'echo "gate_v1 = $&gate_v1"',
    ] + resonance_lines("fres_gate", TARGET - 0.3e9, TARGET + 0.3e9, 601) + [
        "destroy",
        "alter igate dc = 0",

        # tail current with its reference raised
        "alter itail dc = %g" % TAIL_STEP,
        "op",
        "let tail_i1 = @%s[ids]" % TAIL,
        'echo "tail_i1 = $&tail_i1"',
        "destroy",
        "alter itail dc = 0",

        # device noise with the tank lines at AC ground
        "alter cshp = 1",
        "alter cshn = 1",
        "noise v(sense_p,sense_n) iacp lin 1 %g %g 1" % (TARGET, TARGET),
        "write %s all" % raw["devices"],
        "noise v(sense_p,sense_m) iacp lin 1 %g %g 1" % (2 * TARGET, 2 * TARGET),
        "write %s all" % raw["tail"],
        "noise v(sense_p,sense_m) iacp lin 1 %g %g 1" % (OFFSET, OFFSET),
        "write %s all" % raw["tail_own"],
        "alter cshp = 1e-18",
        "alter cshn = 1e-18",

        # FM paths
        "noise v(vctrl) vloop lin 1 %g %g" % (OFFSET, OFFSET),
        "write %s all" % raw["tune"],
        "noise v(gate_cm) vloop lin 1 %g %g" % (OFFSET, OFFSET),
        "write %s all" % raw["gate"],
        "noise v(nbias) vloop lin 1 %g %g" % (OFFSET, OFFSET),
        "write %s all" % raw["tail_gate"],

        # swing of a short oscillating run
        "tran %g %g 0 %g" % (1 / TARGET / 60, KICK_STOP, 1 / TARGET / 60),
        "let vdiff = v(tank_p) - v(tank_n)",
        "meas tran v_high max vdiff from=%g to=%g" % (SWING_FROM, KICK_STOP),
        "meas tran v_low min vdiff from=%g to=%g" % (SWING_FROM, KICK_STOP),
        "meas tran v_early max vdiff from=%g to=%g" % (SWING_FROM - 2.5e-9, SWING_FROM),
        'echo "v_high = $&v_high"',
        'echo "v_low = $&v_low"',
        'echo "v_early = $&v_early"',
    ]
    expect = ["gm_n", "gm_p", "inductance", "gate_v0", "tail_i0", "tail_gm",
              "fres", "g_net", "h_p", "gate_v1", "fres_gate", "tail_i1",
              "v_high", "v_low", "v_early"]
    figures, _ = spice.run(deck("tank at code %d" % code, control), "noise_tank",
                           expect=expect)
    vectors = {name: read_raw(path) for name, path in raw.items()}
    return figures, vectors, raw


# ------------------------------------------------------------------------------
# Swing and frequency against the tail current
# ------------------------------------------------------------------------------

# frequency.py builds every driven deck from its tank(). The tail's reference
# is raised by swapping in a tank() with one more source, so both tail
# currents run through exactly the same deck and analysis.
@contextlib.contextmanager
def raised_tail(current):
    plain = frequency.tank

    def tank(inductor):
        lines = plain(inductor)
        if not any(line.split()[:1] == ["xbias"] and "nbias" in line.split()
                   for line in lines):
            raise spice.SimulationError("no tail_bias driving nbias in the model's tank")
        return lines + ["itail  0 nbias dc %g" % current]

    frequency.tank = tank
    try:
        yield
    finally:
        frequency.tank = plain


def swing_trials(code, tune, swing):
    """Driven tank at two swings about the corner's, at two tail currents.

    The model's own AC tank and driven runs are used, so the sensitivities
    come from the describing function and the model's terms, and not from
    an oscillating run.
    """
    small = frequency.ac_tank([code], tune, True, "noise_swing_ac")[code]
    points = [(code, small["f_ac"], swing * (1 + side * TRIAL_SPREAD))
              for side in (-1, 1)]
    plain = frequency.driven_tank(points, tune, True, "noise_swing_plain")
    with raised_tail(TAIL_STEP):
        raised = frequency.driven_tank(points, tune, True, "noise_swing_raised")
    amplitudes = [large["amplitude"] for large in plain]
    return {
        "amplitudes": amplitudes,
        "plain": ([frequency.net_conductance(small, large) for large in plain],
                  [frequency.terms(small, large)["frequency"] for large in plain]),
        "raised": ([frequency.net_conductance(small, large) for large in raised],
                   [frequency.terms(small, large)["frequency"] for large in raised]),
    }


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError:
        raise spice.SimulationError("SIGNOFF_TEMP is not set: run under signoff")


def main():
    vdd = supply()
    temperature = corner_temperature()
    code, tune, kvco = operating_point(vdd)
    figures, vectors, raw = measure_tank(code, tune, vdd)

    # loaded Q: the pairs' negative conductance, the PMOS one through its
    # coupling capacitor, is added back to the tank's net conductance
    frequency = figures["fres"]
    inductance = figures["inductance"]
    g_pairs = figures["gm_n"] / 2 + figures["gm_p"] * figures["h_p"] / 2
    g_loss = figures["g_net"] + g_pairs
    q_loaded = phase_noise.loaded_q(g_loss, inductance, frequency)

    # swing
    swing = (figures["v_high"] - figures["v_low"]) / 2
    drift = figures["v_early"] / figures["v_high"] - 1

    # devices, as differential currents at the tank. v(sense_p,sense_n) is
    # i_p - i_n, twice the differential current, and v(sense_p,sense_m) is
    # the whole common-mode current that the tail sends into the tank lines.
    pairs = math.sqrt(sum(
        (contribution(vectors["devices"], device, raw["devices"]) / 2) ** 2
        for device in PAIRS))
    tail = contribution(vectors["tail"], TAIL, raw["tail"])

    # FM paths
    kgate = (figures["fres_gate"] - frequency) / (figures["gate_v1"] - figures["gate_v0"])
    tune_noise = vectors["tune"]["onoise_spectrum"]
    gate_noise = vectors["gate"]["onoise_spectrum"]

    # tail current at the offset: the whole noise at its gate, and its own
    # drain noise as it reaches the tank lines through the pairs
    tail_gate = vectors["tail_gate"]["onoise_spectrum"]
    tail_own = contribution(vectors["tail_own"], TAIL, raw["tail_own"])
    tail_density = math.hypot(figures["tail_gm"] * tail_gate, tail_own)

    # swing and frequency against the tail current
    trials = swing_trials(code, tune, swing)
    tail_step = figures["tail_i1"] - figures["tail_i0"]
    swing_slope, frequency_slope = phase_noise.tail_slopes(
        trials["amplitudes"], trials["plain"], trials["raised"], tail_step)
    model_swing, _ = phase_noise.steady_state(trials["amplitudes"], *trials["plain"])
    tail_path = phase_noise.tail_fm(tail_density, swing_slope, frequency_slope)

    result = phase_noise.leeson(
        inductance, q_loaded, frequency, swing, OFFSET,
        currents={"pairs": pairs, "tail": phase_noise.folded_tail(tail)},
        voltages={"tune": (tune_noise, kvco), "gate": (gate_noise, kgate)},
        modulations={"tail_fm": tail_path},
        temperature=temperature)

    print("estimate: Leeson from .noise densities at the bias point, "
          "because ngspice has no periodic noise analysis")
    print("swing: peak of a %g ns oscillating run from a kick" % (KICK_STOP * 1e9))
    print("tail FM: tail current at %g MHz from .noise, swing and frequency "
          "slopes from driven runs of the model's tank" % (OFFSET / 1e6))
    print("code = %d" % code)
    print("vtune_v = %.4f" % tune)
    print("f0_ghz = %.4f" % (frequency / 1e9))
    print("q_loaded = %.3f" % q_loaded)
    print("rp_ohm = %.1f" % phase_noise.parallel_resistance(inductance, q_loaded, frequency))
    print("swing_mv = %.1f" % (swing * 1e3))
    print("swing_drift_pct = %.2f" % (drift * 100))
    print("pairs_pa = %.3f" % (pairs * 1e12))
    print("tail_pa = %.3f" % (tail * 1e12))
    print("tune_noise_nv = %.3f" % (tune_noise * 1e9))
    print("gate_noise_nv = %.3f" % (gate_noise * 1e9))
    print("kvco_mhz_per_v = %.2f" % (kvco / 1e6))
    print("kgate_mhz_per_v = %.2f" % (kgate / 1e6))
    print("tail_ma = %.4f" % (figures["tail_i0"] * 1e3))
    print("tail_step_ua = %.3f" % (tail_step * 1e6))
    print("tail_gate_nv = %.3f" % (tail_gate * 1e9))
    print("tail_own_pa = %.3f" % (tail_own * 1e12))
    print("tail_fm_pa = %.3f" % (tail_density * 1e12))
    print("model_swing_mv = %.1f" % (model_swing * 1e3))
    print("kswing_v_per_a = %.2f" % swing_slope)
    print("kfswing_mhz_per_v = %.2f" % (frequency_slope / 1e6))
    print("tail_fm_dbc = %.2f" % (10 * math.log10(result.terms["tail_fm"])))
    for name in ("tank", "pairs", "tail", "tune", "gate", "tail_fm"):
        print("share_%s_pct = %.2f" % (name, result.shares[name]))
    print("pn_dbc = %.2f" % result.dbc)


if __name__ == "__main__":
    main()
