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
            with open(os.path.join(ROOT, bench["deck"])) as handle:
                text = handle.read()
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_tables.py RUN_FOLDER")
    main(sys.argv[1])
