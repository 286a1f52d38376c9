#!/usr/bin/env python3
# ==============================================================================
# lo_cal_spice.py  Kit-cell SPICE netlist from the Yosys netlist
# ==============================================================================
"""Write lo_cal_cells.spice from lo_cal_cells.v.

Pins follow the order of each cell's .subckt line in the kit SPICE library,
because Yosys write_spice takes the Liberty order instead. Yosys builds no
clock tree, so every clock net gets buffers as the flow's tree would have.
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

# Clock-tree stand-in, after the flow's tree (four sinks a buffer)
CLOCK_PIN = "CLK"
CLOCK_BUFFER = ("sg13g2_buf_8", "A", "X")
CLOCK_FANOUT = 4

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


def read_cells(text, orders, kit):
    """Kit instances as [cell, name, {pin: net}], with SPICE net names."""
    aliases = {}
    cells = []
    for cell, instance, body in INSTANCE.findall(text):
        if cell not in orders:
            sys.exit(f"{cell} is not in {kit}")
        pins = {pin: net for pin, net in PIN.findall(body)}
        nets = {}
        for pin in orders[cell]:
            if pin in SUPPLIES:
                continue
            if pin not in pins or not pins[pin]:
                sys.exit(f"{instance}: pin {pin} of {cell} is not connected")
            # Net names must stay distinct after the bracket removal
            net = spice_net(pins[pin])
            if aliases.setdefault(net, pins[pin].strip()) != pins[pin].strip():
                sys.exit(f"nets {aliases[net]} and {pins[pin]} collide as {net}")
            nets[pin] = net
        cells.append([cell, spice_net(instance).strip("_"), nets])
    return cells, set(aliases)


def add_clock_trees(cells, used):
    """Buffer every net that drives more than CLOCK_FANOUT clock pins.

    The sinks are split into groups of CLOCK_FANOUT, each behind its own
    buffer, level by level until the net itself drives CLOCK_FANOUT loads
    at most. A flop pin on a weak driver would otherwise never reach the
    rail at the divided clock.
    """
    buffer, input_pin, output_pin = CLOCK_BUFFER
    sinks = {}
    for cell in cells:
        if CLOCK_PIN in cell[2]:
            sinks.setdefault(cell[2][CLOCK_PIN], []).append((cell[2], CLOCK_PIN))

    added = []
    for net, loads in sorted(sinks.items()):
        level = 0
        while len(loads) > CLOCK_FANOUT:
            inputs = []
            for index in range(0, len(loads), CLOCK_FANOUT):
                branch = f"{net}_tree{level}_{index // CLOCK_FANOUT}"
                if branch in used:
                    sys.exit(f"clock-tree net {branch} is already in the design")
                used.add(branch)
                for pins, pin in loads[index:index + CLOCK_FANOUT]:
                    pins[pin] = branch
                pins = {input_pin: net, output_pin: branch}
                added.append([buffer, f"clkbuf_{branch}", pins])
                inputs.append((pins, input_pin))
            loads = inputs
            level += 1
    return cells + added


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

    cells, nets = read_cells(text, orders, args.kit)
    if not cells:
        sys.exit(f"no kit cells in {args.verilog}")
    missing = [port for port in PORTS if port not in nets]
    if missing:
        sys.exit(f"ports not driven or used: {' '.join(missing)}")
    cells = add_clock_trees(cells, nets)

    lines = []
    for cell, instance, pins in cells:
        nodes = [SUPPLIES[pin] if pin in SUPPLIES else pins[pin] for pin in orders[cell]]
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")

    with open(args.spice, "w") as out:
        out.write("* lo_cal_cells.spice  lo_cal on SG13G2 standard cells\n\n")
        out.write(f".subckt lo_cal_cells {' '.join(PORTS)} vddd vss\n")
        out.write("\n".join(lines) + "\n")
        out.write(".ends lo_cal_cells\n")
    print(f"{args.spice}: {len(lines)} cells")


if __name__ == "__main__":
    main()
