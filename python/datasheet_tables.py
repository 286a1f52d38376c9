# ------------------------------------------------------------------------------
# datasheet_tables.py  Result tables of a sign-off run, as Markdown
# ------------------------------------------------------------------------------

"""Prints the datasheet's result tables from one signoff run.

    python3 python/datasheet_tables.py build/signoff/impetus_lo

Each row gets its source: the model, the RTL or the flow, or transistors,
where "extracted" means that the bench holds a drawn cell (simulated from its
extracted netlist) and "schematic" that it holds none.
"""

import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = ("vco_core", "cap_bank", "varactor")
MODEL_BENCHES = {"search", "noise"}
CORNERS = ("tt", "slow", "fast")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def bench_sources(config):
    sources = {}
    for bench in config["bench"]:
        name = bench["name"]
        if name in MODEL_BENCHES:
            sources[name] = "model"
        elif name == "agreement":
            sources[name] = "model and extracted"
        elif name == "logic":
            sources[name] = "RTL"
        elif name == "flow":
            sources[name] = "flow"
        elif "deck" in bench:
            # comments may name a drawn cell that the deck does not hold
            with open(os.path.join(ROOT, bench["deck"])) as handle:
                text = "\n".join(line.split(";")[0] for line in handle
                                  if not line.lstrip().startswith("*"))
            drawn = any(re.search(r"\b%s\b" % cell, text) for cell in DRAWN)
            sources[name] = "extracted" if drawn else "schematic"
        else:
            drawn = any(cell in bench.get("cell", []) for cell in DRAWN)
            sources[name] = "extracted" if drawn else "schematic"
    return sources


def limit_text(row):
    if "min" in row and "max" in row:
        return "%g to %g" % (row["min"], row["max"])
    if "min" in row:
        return "%g min" % row["min"]
    return "%g max" % row["max"]


def met(row, found):
    if not found:
        return "not measured"
    for entry in found:
        value = float(entry["value"])
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            return "missed (stretch)" if row.get("stretch") else "missed"
    return "met"


def main(run):
    project = load("signoff/impetus_lo.toml")
    limits = load("signoff/impetus_lo.limits.toml")
    sources = bench_sources(project)

    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)

    for title, rows in (("Specification rows", limits["spec"]),
                        ("Project rows", project["spec"])):
        print("%s\n" % title)
        print("| Row | Limit | Unit | tt | slow | fast | Other | Source | Status |")
        print("|---|---|---|---|---|---|---|---|---|")
        for row in rows:
            found = values.get(row["name"], [])
            by_corner = {corner: "" for corner in CORNERS}
            other = []
            for entry in found:
                if entry["where"] in by_corner and not row.get("samples"):
                    by_corner[entry["where"]] = entry["value"]
                else:
                    other.append("%s at %s" % (entry["value"], entry["where"]))
            if row.get("samples") and found:
                worst = min if "min" in row else max
                pick = worst(found, key=lambda entry: float(entry["value"]))
                other = ["%s worst of %d samples (%s)" % (pick["value"], len(found), pick["where"])]
            bench = row["figure"].split(".")[0]
            print("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                row["name"], limit_text(row), row["unit"],
                by_corner["tt"], by_corner["slow"], by_corner["fast"],
                "; ".join(other), sources.get(bench, "?"), met(row, found)))
        print()


def bench_figures(run, bench, corner):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from impetus_lo import spice
    with open(os.path.join(run, "spec", bench, corner, "command.log")) as handle:
        return spice.parse_figures(handle.read())


def model_table(run):
    print("Model terms at code 8, mid-supply (bench agreement)\n")
    keys = (("code8_f_ac_ghz", "AC resonance (GHz)"),
            ("code8_swing_mv", "swing at code 8 (mV)"),
            ("code0_swing_mv", "swing at code 0 (mV)"),
            ("code15_swing_mv", "swing at code 15 (mV)"),
            ("code8_c_tank_ff", "tank capacitance (fF)"),
            ("code8_dc_core_ff", "core, swing-averaged less small-signal (fF)"),
            ("code8_dc_varactor_ff", "varactor (fF)"),
            ("code8_dc_bank_ff", "bank (fF)"),
            ("code8_dc_buffer_ff", "buffer (fF)"),
            ("code8_cap_shift_pct", "capacitance term (%)"),
            ("code8_q_loaded", "loaded Q, core left out"),
            ("code8_i3_ratio", "third harmonic over the in-phase fundamental, I3/I1"),
            ("code8_groszkowski_pct", "Groszkowski term (%)"),
            ("code8_f_model_ghz", "model (GHz)"),
            ("code8_f_transient_ghz", "transient (GHz)"),
            ("code0_error_pct", "model error at code 0 (%)"),
            ("code8_error_pct", "model error at code 8 (%)"),
            ("code15_error_pct", "model error at code 15 (%)"))
    columns = {corner: bench_figures(run, "agreement", corner) for corner in CORNERS}
    print("| Term | tt | slow | fast |")
    print("|---|---|---|---|")
    for key, label in keys:
        print("| %s | %s |" % (label, " | ".join("%g" % columns[c][key] for c in CORNERS)))
    print()


def noise_table(run):
    print("Phase-noise estimate at 1 MHz from 5.5 GHz (bench noise)\n")
    keys = (("code", "code"), ("vtune_v", "vtune (V)"), ("q_loaded", "loaded Q"),
            ("swing_mv", "swing (mV)"), ("kvco_mhz_per_v", "Kvco (MHz/V)"),
            ("share_tank_pct", "tank loss (%)"), ("share_pairs_pct", "pairs (%)"),
            ("share_tail_pct", "tail (%)"), ("share_tune_pct", "tune node (%)"),
            ("share_gate_pct", "varactor gate bias (%)"),
            ("tail_fm_pa", "tail current at 1 MHz (pA/rtHz)"),
            ("kswing_v_per_a", "swing per tail current (V/A)"),
            ("kfswing_mhz_per_v", "frequency per swing (MHz/V)"),
            ("tail_fm_dbc", "tail FM term alone (dBc/Hz)"),
            ("share_tail_fm_pct", "tail FM (%)"), ("pn_dbc", "phase noise (dBc/Hz)"))
    columns = {corner: bench_figures(run, "noise", corner) for corner in CORNERS}
    print("| Figure | tt | slow | fast |")
    print("|---|---|---|---|")
    for key, label in keys:
        print("| %s | %s |" % (label, " | ".join("%g" % columns[c][key] for c in CORNERS)))
    print()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_tables.py RUN_FOLDER")
    main(sys.argv[1])
    model_table(sys.argv[1])
    noise_table(sys.argv[1])
