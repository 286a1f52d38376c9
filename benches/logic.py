# ------------------------------------------------------------------------------
# logic.py  lo_cal testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from impetus_lo import spice  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "lo_cal.sv")
VCO = os.path.join(ROOT, "benches", "vco_table.sv")
TESTS = os.path.join(ROOT, "tests", "logic")
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                           "libs.ref", "sg13g2_stdcell", "verilog")

TIMEOUT = 900

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def kit_models():
    """The kit's cell models as Icarus libraries, for the clock gate."""
    paths = [os.path.join(KIT_VERILOG, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise BenchError("missing kit models %s" % " ".join(missing))
    return [word for path in paths for word in ("-l", path)]


def simulate(name, sources, folder, plusargs=()):
    """Compile and run one top in folder, return its output lines."""
    image = os.path.join(folder, name + ".vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", image] + list(sources),
                           capture_output=True, text=True, timeout=TIMEOUT)
    if built.returncode != 0:
        raise BenchError("iverilog failed on %s:\n%s" % (name, built.stderr))

    result = subprocess.run(["vvp", "-n", image] + list(plusargs), cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("vvp exited %d on %s:\n%s"
                         % (result.returncode, name, result.stderr))
    if "$finish called" not in result.stdout + result.stderr:
        raise BenchError("%s stopped before its end" % name)
    return result.stdout.splitlines()


def summary(lines, name, figure):
    """Figure of one top, checked against its PASS and FAIL lines."""
    counts = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    values = spice.parse_figures("\n".join(lines))
    if len(counts) != 1 or figure not in values:
        raise BenchError("%s printed no summary or no %s" % (name, figure))
    passed = sum(line.startswith("PASS  ") for line in lines)
    failed = sum(line.startswith("FAIL  ") for line in lines)
    if (passed, failed) != (int(counts[0].group(1)), int(counts[0].group(2))):
        raise BenchError("%s lists %d PASS and %d FAIL lines against its summary"
                         % (name, passed, failed))
    if passed + failed == 0:
        raise BenchError("%s ran no case" % name)
    return values[figure], failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = spice.work_dir()

    bench = simulate("tb_lo_cal",
                     [RTL, VCO, os.path.join(TESTS, "tb_lo_cal.sv")] + kit_models(),
                     folder, ["+root=" + ROOT])
    failures, failed = summary(bench, "tb_lo_cal", "failures")
    if failures != failed:
        raise BenchError("tb_lo_cal counts %g failures for %d FAIL lines" % (failures, failed))

    reset = simulate("tb_reset", [RTL, os.path.join(TESTS, "tb_reset.sv")] + kit_models(),
                     folder)
    unknowns, _ = summary(reset, "tb_reset", "reset_unknowns")

    for line in bench + reset:
        if line.startswith("FAIL  "):
            print(line)
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, subprocess.TimeoutExpired) as error:
        sys.exit("logic bench: %s" % error)
