# ------------------------------------------------------------------------------
# search.py  lo_cal searching the model's frequency per code
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from impetus_lo import measure, spice  # noqa: E402

KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                           "libs.ref", "sg13g2_stdcell", "verilog")

# lo_cal's clock gate is the kit's cell, whose models are read as libraries
SOURCES = [os.path.join(ROOT, "rtl", "lo_cal.sv"),
           os.path.join(ROOT, "benches", "vco_table.sv"),
           os.path.join(ROOT, "benches", "search_tb.sv"),
           "-l", os.path.join(KIT_VERILOG, "sg13g2_udp.v"),
           "-l", os.path.join(KIT_VERILOG, "sg13g2_stdcell.v")]

TARGET_HZ = 5.3e9
CODES = 16
TUNE_MARGIN = 0.2
PHASES = 20
TIMEOUT = 900


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_table(frequencies, path, source):
    """Frequency per code in the table format that the Icarus benches read."""
    frequencies = [float(value) for value in frequencies]
    if len(frequencies) != CODES:
        raise BenchError("%d frequencies given, %d expected" % (len(frequencies), CODES))
    for code, value in enumerate(frequencies):
        if not (math.isfinite(value) and value > 0):
            raise BenchError("frequency of code %d is %r" % (code, value))
    with open(path, "w") as handle:
        handle.write("# Frequency per code at mid-supply, written by benches/search.py\n")
        handle.write("# from %s\n" % source)
        for code, value in enumerate(frequencies):
            handle.write("%-5d %.6e\n" % (code, value))
    return frequencies


# ------------------------------------------------------------------------------
# Search in Icarus
# ------------------------------------------------------------------------------

def search(frequencies, folder, source="the model", phases=PHASES):
    """Worst enable-to-done time and residual over a sweep of en's phase."""
    table = os.path.join(folder, "search_table.txt")
    frequencies = write_table(frequencies, table, source)

    image = os.path.join(folder, "search_tb.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                           capture_output=True, text=True, timeout=TIMEOUT)
    if built.returncode != 0:
        raise BenchError("iverilog failed:\n%s" % built.stderr)

    result = subprocess.run(["vvp", "-n", image, "+table=" + table,
                             "+phases=%d" % phases], cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(folder, "search_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError("vvp exited %d:\n%s" % (result.returncode, result.stderr))

    figures = spice.parse_figures(result.stdout)
    missing = [key for key in ("phases", "unfinished", "settle_us", "residual_steps",
                               "final_code") if key not in figures]
    if missing:
        raise BenchError("search_tb printed no %s" % ", ".join(missing))
    if figures["phases"] != phases:
        raise BenchError("search_tb ran %g phases, %d asked" % (figures["phases"], phases))
    if figures["unfinished"] != 0:
        raise BenchError("%d of %d searches gave no done or no code"
                         % (figures["unfinished"], phases))

    # The residual is formed again from the table, as the other benches form it
    code = int(figures["final_code"])
    if not 0 <= code < CODES:
        raise BenchError("final code %d outside the bank" % code)
    neighbour = measure.neighbour_code(code, frequencies[code], TARGET_HZ)
    residual = measure.residual_steps(frequencies[code], TARGET_HZ,
                                      frequencies[code], frequencies[neighbour])
    if abs(residual - figures["residual_steps"]) > 1e-3:
        raise BenchError("search_tb gives %.4f steps at code %d, the table %.4f"
                         % (figures["residual_steps"], code, residual))

    return {"settle_us": figures["settle_us"],
            "residual_steps": residual,
            "final_code": code}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    from impetus_lo.model import frequency

    folder = spice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    swing, model = frequency.frequencies(frequency.CODES)
    frequency.print_terms(swing, model)
    table = [model[code]["frequency"] for code in frequency.CODES]
    figures = search(table, folder, "impetus_lo.model.frequency at %s" % corner)

    # Code 0 with vtune at its top is the highest frequency the VCO runs at
    top_swing, top = frequency.frequencies([0], vtune=frequency.supply() - TUNE_MARGIN)
    frequency.print_terms(top_swing, top, prefix="top_")
    print("f_top_ghz = %.5f" % (top[0]["frequency"] / 1e9))

    print("settle_us = %.4f" % figures["settle_us"])
    print("residual_steps = %.4f" % figures["residual_steps"])
    print("final_code = %d" % figures["final_code"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, spice.SimulationError,
            subprocess.TimeoutExpired) as error:
        sys.exit("search bench: %s" % error)
