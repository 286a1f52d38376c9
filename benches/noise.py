# ------------------------------------------------------------------------------
# noise.py  Phase noise at 1 MHz from 5.5 GHz
# ------------------------------------------------------------------------------

import contextlib
import math
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo import measure, spice  # noqa: E402
from impetus_lo.model import frequency, phase_noise  # noqa: E402
from impetus_lo.wake import hot_model_fix, supply  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

TARGET = 5.5e9
OFFSET = 1e6
TUNE_MARGIN = 0.2
TUNE_STEP = 0.05
STEP = 1 / TARGET / 60

OSC_TOLERANCE = 2e-3
RATIO_FROM = 10e-9
RATIO_STOP = 15e-9
FREE_SETTLE = 15e-9
FREE_STOP = 55e-9
SETTLED_LIMIT = 0.05

TAIL_STEP = 20e-6
TRIAL_SPREAD = 0.03

SOURCE_FLOOR = 10e-12
RESISTOR_PROBE = 10e-3
RESISTOR_LIMIT = 0.1

PAIRS = ["n.xcore.xm%d.nsg13_lv_%smos" % (index, kind)
         for index, kind in ((1, "n"), (2, "n"), (3, "p"), (4, "p"))]
TAIL = "n.xcore.xm5.nsg13_lv_nmos"
OWN = "xcore.xm5"
FILTER = "xfilt.xr1"

# ------------------------------------------------------------------------------
# Tail wiring
# ------------------------------------------------------------------------------
# The tail's gate is the ngate pin of xcore, and the filter resistor is xr1
# of xfilt. Its hold input is low, as after done.
TAIL_WIRING = [
    "xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd 0 tail_bias",
    "xfilt  nbias ngate iref en enb 0 vdd 0 tail_filter",
    "xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd 0 vco_core",
]


def instance(lines, name):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == name:
            return fields
    return None


def tail_gate():
    return instance(TAIL_WIRING, "xcore")[4]


def filtered():
    return instance(TAIL_WIRING, "xfilt") is not None


def check_model_wiring():
    """The model's driven runs must feed the tail as this bench does."""
    model = frequency.tank(inductor=False)
    for name, pins in (("xbias", slice(1, None)), ("xfilt", slice(1, None)),
                       ("xcore", slice(3, None))):
        ours, theirs = instance(TAIL_WIRING, name), instance(model, name)
        if (ours is None) != (theirs is None) or (ours and ours[pins] != theirs[pins]):
            raise spice.SimulationError(
                "%s is wired differently in this bench and in frequency.tank()" % name)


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
%s
rdiv   ib_div 0 10k
rc2c   ib_c2c 0 20k

xind   tank_p tank_n ind_tank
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

* differential drive and a 0.1 pC kick for the free-running runs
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

* a current into the tail's reference, which moves the tail current
itail  0 nbias dc 0

* gate common mode, and a current that moves the gate bias
igate  0 xvar.gate_bias dc 0
egp    gate_half 0 xvar.gate_p 0 0.5
egn    gate_cm gate_half xvar.gate_n 0 0.5
"""


# KLU breaks .noise, so the noise decks name the sparse solver. Direct
# iteration fails on every operating point of this tank and would spend the
# header's 5000 iterations before gmin stepping. It is cut to 100, which at tt
# takes half the time of skipping it (noopiter) and reaches the same point.
def deck(title, control, solver="sparse"):
    netlist = NETLIST % "\n".join(TAIL_WIRING)
    return "\n".join(["* " + title, spice.corner_header(), netlist,
                      ".option method=trap" + (" klu" if solver == "klu" else ""),
                      ".control", "option itl1=100"]
                     + (["option sparse"] if solver == "sparse" else [])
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
# Free-running tank
# ------------------------------------------------------------------------------

def free_running(code, tune, vdd, currents, settle, stop, name):
    """Kicked runs of the tank, one for each current into nbias.

    Each run starts from its own operating point, so a filtered tail gate
    starts settled. The frequency comes from the rising zero crossings of
    the differential tank voltage between settle and stop.
    """
    folder = spice.work_dir()
    control = code_lines(code, vdd) + ["alter vloop dc = %.6g" % tune]
    for index, current in enumerate(currents):
        control += [
            "alter itail dc = %g" % current,
            "op",
            "let tail_i%d = @%s[ids]" % (index, TAIL),
            'echo "tail_i%d = $&tail_i%d"' % (index, index),
            "destroy all",
            "save v(tank_p) v(tank_n)",
            "tran %.5g %g %g %.5g" % (STEP, stop, settle, STEP),
            "wrdata %s v(tank_p) v(tank_n)" % os.path.join(folder, "%s_%d.txt" % (name, index)),
            "destroy all",
            "save all",
        ]
    expect = ["tail_i%d" % index for index in range(len(currents))]
    figures, _ = spice.run(deck("free-running tank at code %d" % code, control,
                                solver="klu"), name, expect=expect)

    runs = []
    for index, current in enumerate(currents):
        data = np.loadtxt(os.path.join(folder, "%s_%d.txt" % (name, index)))
        time, difference = data[:, 0], data[:, 1] - data[:, 3]
        start, end = max(settle, time[0]), min(stop, time[-1])
        whole, first, second = measure.settled_frequency(time, difference, start, end)
        middle = (start + end) / 2
        early, late = time <= middle, time >= middle
        runs.append({
            "current": current,
            "tail": figures["tail_i%d" % index],
            "frequency": whole,
            "halves": (first, second),
            "swing": (difference.max() - difference.min()) / 2,
            "swing_halves": ((difference[early].max() - difference[early].min()) / 2,
                             (difference[late].max() - difference[late].min()) / 2),
        })
    return runs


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
        control += resonance_lines("f_tune%d" % index, TARGET - 0.7e9,
                                   TARGET + 0.5e9, 241)
        control.append("destroy")
    names = ["f_tune%d" % index for index in range(len(levels))]
    figures, _ = spice.run(deck("tuning curve at code %d" % code, control),
                           "noise_tuning_%d" % code, expect=names)
    frequencies = np.array([figures[name] for name in names])
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError("tuning curve at code %d is not rising" % code)
    return levels, frequencies


def tune_to(resonance, code, vdd):
    """Tuning voltage and Kvco at which code resonates at resonance."""
    levels, frequencies = tuning_curve(code, vdd)
    if not frequencies[0] <= resonance <= frequencies[-1]:
        raise spice.SimulationError(
            "code %d does not reach %.4f GHz between %.2f and %.2f V"
            % (code, resonance / 1e9, levels[0], levels[-1]))
    tune = float(np.interp(resonance, frequencies, levels))
    kvco = float(np.interp(tune, levels, np.gradient(frequencies, levels)))
    return tune, kvco


def operating_point(vdd):
    """Code and tuning voltage at which the tank oscillates at the target.

    The oscillation lies above the AC resonance by the swing-averaged
    capacitance and the Groszkowski shift. One free-running run at mid-supply
    gives that ratio, and the AC resonance is then set to the target over it.
    """
    centres = band_centres(vdd)
    first = int(np.argmin(np.abs(centres - TARGET)))
    run = free_running(first, vdd / 2, vdd, [0.0], RATIO_FROM, RATIO_STOP,
                       "noise_ratio")[0]
    ratio = run["frequency"] / centres[first]

    resonance = TARGET / ratio
    code = int(np.argmin(np.abs(centres - resonance)))
    tune, kvco = tune_to(resonance, code, vdd)
    return {"code": code, "tune": tune, "kvco": kvco, "ratio": ratio,
            "resonance": resonance}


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


def instance_densities(vectors, path):
    """Output density of every instance, its devices' totals added in power.

    onoise_<device> is a device's total and onoise_<device>_<source> its
    parts. The instance is the device's path less the type letter and the
    kit subcircuit's own device (n.xbias.xm6.nsg13_lv_pmos is xbias.xm6).
    """
    names = {key[len("onoise_"):] for key in vectors
             if key.startswith("onoise_") and key != "onoise_spectrum"}
    totals = [name for name in sorted(names)
              if not any(name[:index] in names
                         for index, letter in enumerate(name) if letter == "_")]
    if not totals:
        raise spice.SimulationError("no device contributions in %s" % path)
    power = {}
    for name in totals:
        parts = name.split(".")
        label = ".".join(parts[1:-1]) if len(parts) > 2 else name
        power[label] = power.get(label, 0.0) + vectors["onoise_" + name] ** 2
    listed = math.sqrt(sum(power.values()))
    whole = vectors["onoise_spectrum"]
    if abs(listed - whole) > 0.02 * whole:
        raise spice.SimulationError("device contributions in %s add up to %.4g, "
                                    "not %.4g" % (path, listed, whole))
    return {label: math.sqrt(value) for label, value in power.items()}


# ------------------------------------------------------------------------------
# Tank, devices and FM paths at the operating point
# ------------------------------------------------------------------------------

def measure_tank(code, tune, vdd):
    folder = spice.work_dir()
    probes = {"tail_gate": tail_gate()}
    if filtered():
        probes["tail_input"] = "nbias"
    raw = {name: os.path.join(folder, "noise_%s.raw" % name)
           for name in ["devices", "tail", "tune", "gate", "tail_own"] + list(probes)}
    control = code_lines(code, vdd) + [
        "alter vloop dc = %.6g" % tune,
        "set filetype=ascii",
        "op",
        "let gm_n = @%s[gm]" % PAIRS[0],
        "let gm_p = @%s[gm]" % PAIRS[2],
        "let inductance = @l.xind.l1[inductance]",
        "let gate_v0 = v(gate_cm)",
        "let tail_i0 = @%s[ids]" % TAIL,
        "let tail_gm = @%s[gm]" % TAIL,
        "let nbias_v = v(nbias)",
        'echo "gm_n = $&gm_n"',
        'echo "gm_p = $&gm_p"',
        'echo "inductance = $&inductance"',
        'echo "gate_v0 = $&gate_v0"',
        'echo "tail_i0 = $&tail_i0"',
        'echo "tail_gm = $&tail_gm"',
        'echo "nbias_v = $&nbias_v"',
    ] + resonance_lines("fres", TARGET - 0.5e9, TARGET + 0.3e9, 801) + [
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
    ] + resonance_lines("fres_gate", TARGET - 0.5e9, TARGET + 0.3e9, 801) + [
        "destroy",
        "alter igate dc = 0",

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
    ]
    for name, node in probes.items():
        control += ["noise v(%s) vloop lin 1 %g %g 1" % (node, OFFSET, OFFSET),
                    "write %s all" % raw[name]]
    expect = ["gm_n", "gm_p", "inductance", "gate_v0", "tail_i0", "tail_gm",
              "nbias_v", "fres", "g_net", "h_p", "gate_v1", "fres_gate"]
    figures, _ = spice.run(deck("tank at code %d" % code, control), "noise_tank",
                           expect=expect)
    vectors = {name: read_raw(path) for name, path in raw.items()}
    return figures, vectors, raw


# ------------------------------------------------------------------------------
# Tail sources
# ------------------------------------------------------------------------------

def tail_sources(vectors, raw, name, tail_gm, own):
    """Tail current at the offset from each instance, with the tail's own."""
    densities = instance_densities(vectors[name], raw[name])
    sources = {label: tail_gm * value for label, value in densities.items()}
    sources[OWN] = math.hypot(sources.get(OWN, 0.0), own)
    return sources


def figure_name(label):
    return label.replace(".", "_")


# ------------------------------------------------------------------------------
# Swing and frequency against the tail current in the model
# ------------------------------------------------------------------------------

# frequency.py builds every driven deck from its tank(). The tail's reference
# is moved by swapping in a tank() with one more source, so every tail
# current runs through exactly the same deck and analysis.
@contextlib.contextmanager
def moved_tail(current):
    plain = frequency.tank

    def tank(inductor):
        lines = plain(inductor)
        if instance(lines, "xbias") is None or "nbias" not in instance(lines, "xbias"):
            raise spice.SimulationError("no tail_bias driving nbias in the model's tank")
        return lines + ["itail  0 nbias dc %g" % current]

    frequency.tank = tank
    try:
        yield
    finally:
        frequency.tank = plain


def model_trials(code, tune, runs):
    """Driven trials at each tail current, about its free-running swing.

    The model's own AC tank and driven runs are used, so the sensitivities
    come from the describing function and the model's terms, and not from
    an oscillating run.
    """
    small = frequency.ac_tank([code], tune, True, "noise_model_ac")[code]
    trials = []
    for index, run in enumerate(runs):
        points = [(code, small["f_ac"], run["swing"] * (1 + side * TRIAL_SPREAD))
                  for side in (-1, 1)]
        with moved_tail(run["current"]):
            driven = frequency.driven_tank(points, tune, True, "noise_model_%d" % index)
        trials.append(([large["amplitude"] for large in driven],
                       [frequency.net_conductance(small, large) for large in driven],
                       [frequency.terms(small, large)["frequency"] for large in driven]))
    return trials


# ------------------------------------------------------------------------------
# Poly resistor noise
# ------------------------------------------------------------------------------

def cell_instance(cell, name):
    """Fields of one instance line of a cell in the run's netlist."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        lines = handle.read().splitlines()
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower() == name:
            return fields
    raise spice.SimulationError("no %s in %s of the run's netlist" % (name, cell))


def resistor_check(fields, bias, temperature, name):
    """Noise of one kit resistor alone against 4kT/R at its operating point.

    Both ends are held by sources, one end RESISTOR_PROBE above the other,
    and its short-circuit current is read through a current-controlled
    source, so only the resistor is noisy.
    """
    folder = spice.work_dir()
    path = os.path.join(folder, "%s.raw" % name)
    body = " ".join(fields[4:])
    deck_text = "\n".join([
        "* %s alone" % fields[4], spice.corner_header(),
        "vtop   top 0 dc %g ac 1" % (bias + RESISTOR_PROBE),
        "xres   top bottom 0 %s" % body,
        "vsense bottom base 0",
        "vbase  base 0 dc %g" % bias,
        "hout   out 0 vsense 1",
        ".control", "option sparse", "set filetype=ascii",
        "op",
        "let r_ohm = %g / i(vsense)" % RESISTOR_PROBE,
        'echo "r_ohm = $&r_ohm"',
        "noise v(out) vtop lin 1 %g %g" % (OFFSET, OFFSET),
        "write %s all" % path,
        ".endc", ".end"])
    figures, _ = spice.run(deck_text, name, expect=["r_ohm"])
    resistance = figures["r_ohm"]
    if not resistance > 0:
        raise spice.SimulationError("%s has no positive resistance" % fields[4])
    density = read_raw(path)["onoise_spectrum"]
    thermal = 4 * phase_noise.BOLTZMANN * temperature / resistance
    return resistance, density ** 2 / thermal


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def row_limit(name):
    with open(os.path.join(ROOT, "signoff", "impetus_lo.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    for row in limits["spec"]:
        if row["name"] == name:
            return float(row["max"])
    raise spice.SimulationError("no row %s in the limits" % name)


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError:
        raise spice.SimulationError("SIGNOFF_TEMP is not set: run under signoff")


def main():
    vdd = supply()
    temperature = corner_temperature()
    check_model_wiring()

    # operating point on the oscillation
    point = operating_point(vdd)
    code, tune, kvco = point["code"], point["tune"], point["kvco"]
    runs = free_running(code, tune, vdd, [-TAIL_STEP, TAIL_STEP], FREE_SETTLE,
                        FREE_STOP, "noise_free")
    oscillation = sum(run["frequency"] for run in runs) / len(runs)
    if abs(oscillation / TARGET - 1) > OSC_TOLERANCE:
        raise spice.SimulationError("the tank oscillates at %.4f GHz at its "
                                    "operating point" % (oscillation / 1e9))
    figures, vectors, raw = measure_tank(code, tune, vdd)

    # settled spans
    tails = [run["tail"] for run in runs]
    step_frequency = abs(runs[-1]["frequency"] - runs[0]["frequency"])
    drifts = [run["halves"][1] - run["halves"][0] for run in runs]
    if max(abs(drift) for drift in drifts) > SETTLED_LIMIT * step_frequency:
        raise spice.SimulationError("the free-running span is not settled: its "
                                    "halves differ by up to %.3f MHz"
                                    % (max(abs(d) for d in drifts) / 1e6))

    # loaded Q at the oscillation: the pairs' negative conductance, the PMOS
    # one through its coupling capacitor, is added back to the tank's net
    # conductance
    inductance = figures["inductance"]
    g_pairs = figures["gm_n"] / 2 + figures["gm_p"] * figures["h_p"] / 2
    g_loss = figures["g_net"] + g_pairs
    q_loaded = phase_noise.loaded_q(g_loss, inductance, oscillation)

    # swing of the settled spans
    swing = sum(run["swing"] for run in runs) / len(runs)
    drift = sum(run["swing_halves"][1] / run["swing_halves"][0] - 1
                for run in runs) / len(runs)

    # devices, as differential currents at the tank. v(sense_p,sense_n) is
    # i_p - i_n, twice the differential current, and v(sense_p,sense_m) is
    # the whole common-mode current that the tail sends into the tank lines.
    pairs = math.sqrt(sum(
        (contribution(vectors["devices"], device, raw["devices"]) / 2) ** 2
        for device in PAIRS))
    tail = contribution(vectors["tail"], TAIL, raw["tail"])

    # FM paths
    kgate = (figures["fres_gate"] - figures["fres"]) \
        / (figures["gate_v1"] - figures["gate_v0"])
    tune_noise = vectors["tune"]["onoise_spectrum"]
    gate_noise = vectors["gate"]["onoise_spectrum"]

    # tail current at the offset: the whole noise at its gate, and its own
    # drain noise as it reaches the tank lines through the pairs
    tail_gm = figures["tail_gm"]
    gate_density = vectors["tail_gate"]["onoise_spectrum"]
    tail_own = contribution(vectors["tail_own"], TAIL, raw["tail_own"])
    sources = tail_sources(vectors, raw, "tail_gate", tail_gm, tail_own)
    inputs = tail_sources(vectors, raw, "tail_input" if filtered() else "tail_gate",
                          tail_gm, tail_own)
    tail_density = math.sqrt(sum(value ** 2 for value in sources.values()))
    input_density = math.sqrt(sum(value ** 2 for value in inputs.values()))

    # swing and frequency against the tail current, model and oscillation
    trials = model_trials(code, tune, runs)
    swing_slope, frequency_slope = phase_noise.tail_sweep(tails, trials)
    states = [phase_noise.steady_state(*level) for level in trials]
    model_swing = sum(state[0] for state in states) / len(states)
    model_frequency = sum(state[1] for state in states) / len(states)
    tail_path = phase_noise.tail_fm(tail_density, swing_slope, frequency_slope)
    free_slope = phase_noise.fit_slope(tails, [run["frequency"] for run in runs])
    agreement = phase_noise.ratio_db(free_slope, tail_path.sensitivity)

    result = phase_noise.leeson(
        inductance, q_loaded, oscillation, swing, OFFSET,
        currents={"pairs": pairs, "tail": phase_noise.folded_tail(tail)},
        voltages={"tune": (tune_noise, kvco), "gate": (gate_noise, kgate)},
        modulations={"tail_fm": tail_path},
        temperature=temperature)
    needed = phase_noise.needed_density(result, "tail_fm", tail_density,
                                        row_limit("phase_noise"))

    # poly resistors that the tail sources rely on
    resistors = [("xbias.xr1", cell_instance("tail_bias", "xr1"))]
    if filtered():
        resistors.append((FILTER, cell_instance("tail_filter", "xr1")))
    checks = {label: resistor_check(fields, figures["nbias_v"], temperature,
                                    "noise_%s" % figure_name(label))
              for label, fields in resistors}

    print("estimate: Leeson from .noise densities at the bias point, "
          "because ngspice has no periodic noise analysis")
    print("operating point: code and vtune at which free-running runs "
          "oscillate at %g GHz, carrier of the estimate" % (TARGET / 1e9))
    print("swing and oscillation: kicked free-running runs with %g uA into "
          "nbias either way, trap at T/60, %g to %g ns"
          % (TAIL_STEP * 1e6, FREE_SETTLE * 1e9, FREE_STOP * 1e9))
    print("tail FM: tail current at %g MHz from .noise, swing and frequency "
          "slopes from driven runs of the model's tank" % (OFFSET / 1e6))
    print("code = %d" % code)
    print("vtune_v = %.4f" % tune)
    print("f0_ghz = %.5f" % (oscillation / 1e9))
    print("osc_ghz = %.5f" % (oscillation / 1e9))
    print("ac_ghz = %.5f" % (figures["fres"] / 1e9))
    print("model_ghz = %.5f" % (model_frequency / 1e9))
    print("osc_ratio = %.5f" % point["ratio"])
    for index, run in enumerate(runs):
        label = "free%d_" % index
        print("%sinto_nbias_ua = %.1f" % (label, run["current"] * 1e6))
        print("%stail_ma = %.4f" % (label, run["tail"] * 1e3))
        print("%sghz = %.6f" % (label, run["frequency"] / 1e9))
        print("%sfirst_half_ghz = %.6f" % (label, run["halves"][0] / 1e9))
        print("%ssecond_half_ghz = %.6f" % (label, run["halves"][1] / 1e9))
        print("%sswing_mv = %.2f" % (label, run["swing"] * 1e3))
    print("q_loaded = %.3f" % q_loaded)
    print("rp_ohm = %.1f" % phase_noise.parallel_resistance(inductance, q_loaded,
                                                            oscillation))
    print("swing_mv = %.1f" % (swing * 1e3))
    print("swing_drift_pct = %.3f" % (drift * 100))
    print("pairs_pa = %.3f" % (pairs * 1e12))
    print("tail_pa = %.3f" % (tail * 1e12))
    print("tune_noise_nv = %.3f" % (tune_noise * 1e9))
    print("gate_noise_nv = %.3f" % (gate_noise * 1e9))
    print("kvco_mhz_per_v = %.2f" % (kvco / 1e6))
    print("kgate_mhz_per_v = %.2f" % (kgate / 1e6))
    print("tail_ma = %.4f" % (figures["tail_i0"] * 1e3))
    print("tail_gm_ms = %.2f" % (tail_gm * 1e3))
    print("tail_gate_nv = %.3f" % (gate_density * 1e9))
    print("tail_own_pa = %.3f" % (tail_own * 1e12))
    listed = sorted((label for label in set(sources) | set(inputs)
                     if max(sources.get(label, 0), inputs.get(label, 0)) >= SOURCE_FLOOR
                     or label in (OWN, FILTER)),
                    key=lambda label: -inputs.get(label, 0))
    for label in listed:
        print("src_%s_in_pa = %.2f" % (figure_name(label), inputs.get(label, 0) * 1e12))
        print("src_%s_pa = %.2f" % (figure_name(label), sources.get(label, 0) * 1e12))
    print("tail_in_pa = %.3f" % (input_density * 1e12))
    print("tail_fm_pa = %.3f" % (tail_density * 1e12))
    print("tail_needed_pa = %.1f" % (needed * 1e12))
    print("model_swing_mv = %.1f" % (model_swing * 1e3))
    print("kswing_v_per_a = %.3f" % swing_slope)
    print("kfswing_mhz_per_v = %.3f" % (frequency_slope / 1e6))
    print("ktail_model_ghz_per_a = %.3f" % (tail_path.sensitivity / 1e9))
    print("ktail_osc_ghz_per_a = %.3f" % (free_slope / 1e9))
    print("ktail_ratio_db = %.3f" % agreement)
    for label, (resistance, ratio) in checks.items():
        print("%s_kohm = %.2f" % (figure_name(label), resistance / 1e3))
        print("%s_noise_ratio = %.4f" % (figure_name(label), ratio))
    print("tail_fm_dbc = %.2f" % (10 * math.log10(result.terms["tail_fm"])))
    for name in ("tank", "pairs", "tail", "tune", "gate", "tail_fm"):
        print("share_%s_pct = %.2f" % (name, result.shares[name]))
    print("pn_dbc = %.2f" % result.dbc)

    # checks that fail the run
    for label, (_, ratio) in checks.items():
        if abs(ratio - 1) > RESISTOR_LIMIT:
            raise spice.SimulationError("%s shows %.3f of 4kT/R in .noise"
                                        % (label, ratio))


if __name__ == "__main__":
    main()
