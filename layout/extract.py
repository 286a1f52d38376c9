#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract.py  Extracted netlist of a drawn cell for simulation
# ------------------------------------------------------------------------------
"""Extract build/layout/CELL.gds with Magic (capacitance only) into a flat
subcircuit build/pex/CELL.spice, with the port order of the schematic netlist
build/netlist/CELL.spice. The layout is flattened first, since Magic's
coupling between cells of a hierarchy is not mirror symmetric.

MOS fingers that Magic writes one by one are merged back into one device with
ng fingers, and a MOS device gets rfmode=1 where the schematic has a device of
the same model and nets with rfmode=1. Every MOS device gets pre_layout=0,
because its wiring capacitance is now in the netlist. Islands that no device
or port touches (resistor bodies) carry only capacitance that the kit's models
already hold, so their capacitors are dropped.

Coupling and ground capacitors under 0.1 fF are left out (Magic's cthresh).
Dozens of them sat on otherwise resistive nodes, such as the middle of a
resistor drawn in two bars, where they gave time constants of femtoseconds
that cut the transient step and made the macro's oscillating benches several
times slower, while together they hold a few fF.

--extra FILE appends the SPICE lines of FILE inside the subcircuit, for
devices that Magic does not extract.

Magic writes an svaricap as bare varactor fingers with no model of their own.
Where the layout holds them, they are checked against the schematic's
sg13_hv_svaricap instances (gate and well nets, total gate width) and replaced
by those instances, names and nodes as in the schematic. Magic's capacitance
between an svaricap's gates and well is dropped, because nearly all of it lies
inside the device, whose model already holds it."""

import argparse
import collections
import os
import re
import subprocess
import sys

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.1
ext2spice -o raw.spice
quit -noprompt
"""

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
VARICAP = "sg13_hv_svaricap"


# ------------------------------------------------------------------------------
# SPICE reading
# ------------------------------------------------------------------------------

def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def split_device(line):
    """Name, nets, model and parameters of an X line (parameters hold '=')."""
    words = line.split()
    params = collections.OrderedDict(
        word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1], params


def subckt_ports(path, cell):
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    sys.exit(f"extract.py: no subcircuit {cell} in {path}")


def schematic_mos(path):
    """Name, drain and rfmode of each schematic MOS device, by model and nets."""
    found = {}
    for line in logical_lines(path):
        if line[0] not in "xX":
            continue
        name, nets, model, params = split_device(line)
        if MOS.match(model):
            drain, gate, source, bulk = nets
            key = (model, gate, bulk, frozenset((drain, source)))
            found[key] = (name, drain, params.get("rfmode") == "1")
    return found


def schematic_varicaps(path):
    """The schematic's svaricap instances: G1 W G2 bn and w, l, Nx."""
    found = []
    for line in logical_lines(path):
        if line[0] not in "xX" or VARICAP not in line.split():
            continue
        name, nets, model, params = split_device(line)
        if model != VARICAP or len(nets) != 4 or \
                not {"w", "l", "Nx"} <= set(params):
            sys.exit(f"extract.py: garbled svaricap line in {path}: {line}")
        found.append(line)
    return found


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# ------------------------------------------------------------------------------
# Netlist rewriting
# ------------------------------------------------------------------------------

def merge_fingers(devices, schematic):
    """One line per MOS device, with fingers that share all nets merged and
    name, drain and source as in the schematic, so that benches can probe a
    device by its schematic name."""
    groups = collections.OrderedDict()
    for name, nets, model, params in devices:
        drain, gate, source, bulk = nets
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        groups.setdefault(key, []).append((name, nets, params))

    lines = []
    for (model, gate, bulk, pair, length), fingers in groups.items():
        name, nets, _ = fingers[0]
        name, drain, rfmode = schematic.get((model, gate, bulk, pair),
                                            (name, nets[0], False))
        source = nets[2] if drain == nets[0] else nets[0]
        area = collections.Counter()
        perimeter = collections.Counter()
        width = 0.0
        for _, (d, _, s, _), params in fingers:
            width += value(params["w"])
            area[d] += value(params["ad"])
            area[s] += value(params["as"])
            perimeter[d] += value(params["pd"])
            perimeter[s] += value(params["ps"])
        fields = [name, drain, gate, source, bulk, model,
                  f"w={width * 1e6:.6g}u", f"l={length}", f"ng={len(fingers)}",
                  f"ad={area[drain] * 1e12:.6g}p", f"as={area[source] * 1e12:.6g}p",
                  f"pd={perimeter[drain] * 1e6:.6g}u", f"ps={perimeter[source] * 1e6:.6g}u",
                  "pre_layout=0"]
        if rfmode:
            fields.append("rfmode=1")
        lines.append(" ".join(fields))
    return lines


def varicap_lines(instances, fingers):
    """The schematic's svaricap lines, where Magic's varactor fingers (one gate
    and the well each) join the same nets with the same total gate width."""
    expected = collections.Counter()
    for line in instances:
        _, (gate1, well, gate2, _), _, params = split_device(line)
        width = value(params["w"]) * float(params["Nx"])
        expected[(gate1, well)] += width
        expected[(gate2, well)] += width

    drawn = collections.Counter()
    for _, nets, _, params in fingers:
        drawn[tuple(nets)] += value(params["w"])

    if set(drawn) != set(expected):
        sys.exit("extract.py: svaricap gates and wells in the layout "
                 f"{sorted(drawn)} differ from the schematic's {sorted(expected)}")
    for pair, width in expected.items():
        if abs(drawn[pair] / width - 1) > 0.05:
            sys.exit(f"extract.py: svaricap gate width on {pair} is "
                     f"{drawn[pair] * 1e6:.2f} um against {width * 1e6:.2f} um")
    return list(instances)


def varicap_couplings(instances):
    """Net pairs among the gates and well of each svaricap."""
    pairs = set()
    for line in instances:
        _, (gate1, well, gate2, _), _, _ = split_device(line)
        pairs |= {frozenset((gate1, gate2)), frozenset((gate1, well)),
                  frozenset((gate2, well))}
    return pairs


def rewrite(raw, cell, ports, schematic, extra, varicaps=()):
    body = []
    devices = []
    capacitors = []
    fingers = []
    extracted_ports = None
    for line in logical_lines(raw):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            extracted_ports = words[2:]
        elif keyword == ".ends" or keyword == ".end":
            continue
        elif keyword[0] == "x" and MOS.match(split_device(line)[2]):
            devices.append(split_device(line))
        elif keyword[0] == "c":
            capacitors.append(words[:4])
        elif VARICAP in words:
            fingers.append(split_device(line))
        else:
            body.append(line)

    missing = set(ports) - set(extracted_ports or [])
    if missing:
        sys.exit(f"extract.py: ports {' '.join(sorted(missing))} not in the layout")

    added = [line.strip() for line in open(extra) if line.strip()] if extra else []
    if varicaps or fingers:
        added += varicap_lines(varicaps, fingers)

    # nets that some device or port touches
    connected = set(ports)
    for line in body + added:
        if line[0] in "xX":
            connected.update(split_device(line)[1])
        elif line[0] in "rRcClL":
            connected.update(line.split()[1:3])
    for _, nets, _, _ in devices:
        connected.update(nets)

    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += merge_fingers(devices, schematic)
    lines += body
    inside = varicap_couplings(varicaps)
    kept = []
    for name, first, second, farads in capacitors:
        if first in connected and second in connected and value(farads) > 0 \
                and frozenset((first, second)) not in inside:
            kept.append((*sorted((first, second)), farads))
    # Magic lists the capacitors, and the two nodes of each, in an order that
    # changes from one extraction to the next. That reorders the simulator's
    # matrix and moves transient figures in their fourth digit, so they are
    # written in one order, nodes sorted and numbered afresh.
    for index, (first, second, farads) in enumerate(sorted(kept)):
        lines.append(f"C{index} {first} {second} {farads}")
    lines += added
    lines.append(".ends")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--schematic", help="default build/netlist/CELL.spice")
    parser.add_argument("--out", help="default build/pex/CELL.spice")
    parser.add_argument("--extra", help="SPICE lines to add inside the subcircuit")
    args = parser.parse_args()

    cell = args.cell
    gds = os.path.abspath(args.gds or f"build/layout/{cell}.gds")
    schematic = args.schematic or f"build/netlist/{cell}.spice"
    out = args.out or f"build/pex/{cell}.spice"

    # Magic leaves its .ext files in the working folder, kept under build/
    work = os.path.join(os.path.dirname(os.path.abspath(out)), cell)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "extract.tcl"), "w") as script:
        script.write(MAGIC_SCRIPT.format(gds=gds, cell=cell))
    with open(os.path.join(work, "extract.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                        "extract.tcl"], cwd=work, stdin=subprocess.DEVNULL,
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    raw = os.path.join(work, "raw.spice")
    if not os.path.exists(raw):
        sys.exit(f"extract.py: Magic wrote no netlist, see {work}/extract.log")

    lines = rewrite(raw, cell, subckt_ports(schematic, cell),
                    schematic_mos(schematic), args.extra,
                    schematic_varicaps(schematic))
    with open(out, "w") as netlist:
        netlist.write(f"* {cell}, extracted by layout/extract.py\n")
        netlist.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
