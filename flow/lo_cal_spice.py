#!/usr/bin/env python3
# ==============================================================================
# lo_cal_spice.py  Kit-cell SPICE netlist from the Yosys netlist
# ==============================================================================
"""Write lo_cal_cells.spice from lo_cal_cells.v.

Pins follow the order of each cell's .subckt line in the kit SPICE library,
because Yosys write_spice takes the Liberty order instead.
"""

import argparse
import os
import re
import sys

PORTS = (["ref_clk", "en", "div_clk"]
         + [f"code{i}" for i in range(3, -1, -1)]
         + ["hold", "done"]
         + [f"count{i}" for i in range(8, -1, -1)])
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_net(name):
    # code[3] becomes code3, and escaped names lose the backslash
    return re.sub(r"\[(\d+)\]", r"\1", name.strip().lstrip("\\").strip())


def main():
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", nargs="?", default="build/logic/lo_cal_cells.v")
    parser.add_argument("spice", nargs="?", default="build/logic/lo_cal_cells.spice")
    parser.add_argument("--kit", default=os.path.join(
        pdk, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit)
    text = open(args.verilog).read()
    if re.search(r"^\s*assign\b", text, re.M):
        sys.exit(f"{args.verilog}: assign statements are not handled, rerun flow/synth.ys")

    # Net names must stay distinct after the bracket removal
    aliases = {}
    lines = []
    for cell, instance, body in INSTANCE.findall(text):
        if cell not in orders:
            sys.exit(f"{cell} is not in {args.kit}")
        pins = {pin: net for pin, net in PIN.findall(body)}
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins and pins[pin]:
                net = spice_net(pins[pin])
                if aliases.setdefault(net, pins[pin].strip()) != pins[pin].strip():
                    sys.exit(f"nets {aliases[net]} and {pins[pin]} collide as {net}")
                nodes.append(net)
            else:
                sys.exit(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{spice_net(instance).strip('_')} {' '.join(nodes)} {cell}")

    if not lines:
        sys.exit(f"no kit cells in {args.verilog}")
    missing = [port for port in PORTS if port not in aliases]
    if missing:
        sys.exit(f"ports not driven or used: {' '.join(missing)}")

    with open(args.spice, "w") as out:
        out.write("* lo_cal_cells.spice  lo_cal on SG13G2 standard cells\n\n")
        out.write(f".subckt lo_cal_cells {' '.join(PORTS)} vddd vss\n")
        out.write("\n".join(lines) + "\n")
        out.write(".ends lo_cal_cells\n")
    print(f"{args.spice}: {len(lines)} cells")


if __name__ == "__main__":
    main()
