# ------------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

"""Writes the datasheet's curves from the run folders of one signoff run.

    python3 python/plot_datasheet.py build/signoff/impetus_lo doc "run label"

Frequency per code comes from the search bench's model tables, the start-up
envelope from the whole bench, and the phase-noise curve from the figures
that the noise bench printed, fed again through its Leeson function with the
densities held flat over offset.
"""

import math
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from impetus_lo import measure, spice  # noqa: E402
from impetus_lo.model import phase_noise  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def bench_file(run, bench, corner, name):
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.isfile(path):
        sys.exit("missing %s" % path)
    return path


def figures(run, bench, corner):
    with open(bench_file(run, bench, corner, "command.log")) as handle:
        return spice.parse_figures(handle.read())


def save(figure, path, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7,
                color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print("wrote %s" % path)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def frequency_per_code(run, folder, label):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in CORNERS:
        table = np.loadtxt(bench_file(run, "search", corner, "search_table.txt"))
        axis.plot(table[:, 0], table[:, 1] / 1e9, "o-", ms=3,
                  color=COLOURS[corner], label=corner)
    axis.axhline(5.3, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency at mid-supply (GHz)")
    axis.set_title("Model frequency per code")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, os.path.join(folder, "datasheet_frequency.png"), label)


def startup(run, folder, label):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in CORNERS:
        data = np.loadtxt(bench_file(run, "whole", corner, "tank.txt"))
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        time, value = data[keep, 0], data[keep, 1]
        early = time < 60e-9
        peak = measure.envelope(time[early], value[early], 0.25e-9)
        axis.plot(time[early] * 1e9, peak * 1e3, color=COLOURS[corner],
                  label=corner)
    axis.axvline(10, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("time (ns), en rises at 10 ns")
    axis.set_ylabel("tank peak (mV diff.)")
    axis.set_title("Start-up envelope at code 8")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, os.path.join(folder, "datasheet_startup.png"), label)


def wake(run, folder, label):
    figure, axes = plt.subplots(3, 2, figsize=(7.5, 5.4), dpi=90, sharex=True)
    for column, corner in enumerate(("slow", "fast")):
        data = np.loadtxt(bench_file(run, "bias_timing", corner, "wake.txt"))
        keep = (data[:, 0] < 120e-9) & np.append(np.diff(data[:, 0]) != 0, True)
        time = data[keep, 0] * 1e9
        tail, ngate, nbias = data[keep, 1], data[keep, 3], data[keep, 5]
        boost, wide, hold = data[keep, 7], data[keep, 9], data[keep, 11]
        axes[0, column].plot(time, tail * 1e3, color=COLOURS[corner])
        axes[0, column].axhline(3.5, color="0.5", lw=0.8, ls="--")
        axes[0, column].set_title("%s corner, en rises at 15 ns" % corner)
        axes[1, column].plot(time, ngate * 1e3, label="ngate")
        axes[1, column].plot(time, nbias * 1e3, ls="--", label="nbias")
        axes[2, column].plot(time, boost, label="boost")
        axes[2, column].plot(time, wide, label="wide switch")
        axes[2, column].plot(time, hold, label="small switch (hold)")
        axes[2, column].set_xlabel("time (ns)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("tail (mA)")
    axes[1, 0].set_ylabel("gate (mV)")
    axes[2, 0].set_ylabel("switch gates (V)")
    axes[1, 1].legend(fontsize=7)
    axes[2, 1].legend(fontsize=7)
    save(figure, os.path.join(folder, "datasheet_wake.png"), label)


def corner_kelvin(corner):
    with open(os.path.join(ROOT, "signoff", "impetus_lo.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return entry["temp"] + 273.15
    sys.exit("no corner %s in the limits" % corner)


def noise_curve(values, offsets, kelvin):
    frequency = values["f0_ghz"] * 1e9
    q_loaded = values["q_loaded"]
    inductance = values["rp_ohm"] / (q_loaded * 2 * math.pi * frequency)
    currents = {"pairs": values["pairs_pa"] * 1e-12,
                "tail": phase_noise.folded_tail(values["tail_pa"] * 1e-12)}
    voltages = {"tune": (values["tune_noise_nv"] * 1e-9, values["kvco_mhz_per_v"] * 1e6),
                "gate": (values["gate_noise_nv"] * 1e-9, values["kgate_mhz_per_v"] * 1e6)}
    tail_fm = phase_noise.tail_fm(values["tail_fm_pa"] * 1e-12, values["kswing_v_per_a"],
                                  values["kfswing_mhz_per_v"] * 1e6)
    return [phase_noise.leeson(inductance, q_loaded, frequency,
                               values["swing_mv"] * 1e-3, offset, currents,
                               voltages, kelvin, modulations={"tail_fm": tail_fm}).dbc
            for offset in offsets]


def phase_noise_curve(run, folder, label):
    offsets = np.logspace(5, 7, 41)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in CORNERS:
        values = figures(run, "noise", corner)
        kelvin = corner_kelvin(corner)
        curve = noise_curve(values, offsets, kelvin)
        at_1mhz = noise_curve(values, [1e6], kelvin)[0]
        if abs(at_1mhz - values["pn_dbc"]) > 0.05:
            sys.exit("noise at %s: %.2f dBc/Hz from the figures, %.2f printed"
                     % (corner, at_1mhz, values["pn_dbc"]))
        axis.semilogx(offsets, curve, color=COLOURS[corner], label=corner)
    axis.plot([1e6], [-104], "kv", label="limit at 1 MHz")
    axis.set_xlabel("offset from 5.5 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Leeson estimate from .noise densities")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, os.path.join(folder, "datasheet_phase_noise.png"), label)


def main(run, folder, label):
    frequency_per_code(run, folder, label)
    startup(run, folder, label)
    wake(run, folder, label)
    phase_noise_curve(run, folder, label)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER DOC_FOLDER LABEL")
    main(*sys.argv[1:])
