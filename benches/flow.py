# ------------------------------------------------------------------------------
# flow.py  Routing violations, slack, clock and derate of lo_cal
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUT = os.path.join(ROOT, "build", "flow")
ROUTE_METRICS = os.path.join(OUT, "logs", "ihp-sg13g2", "lo_cal", "base", "5_2_route.json")
TIMING = os.path.join(OUT, "timing")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow():
    start = time.time()
    result = subprocess.run([os.path.join(ROOT, "flow", "run_flow.sh"), OUT],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise FlowError("flow/run_flow.sh exited with %d" % result.returncode)
    return time.time() - start


def read_figures(path):
    if not os.path.isfile(path):
        raise FlowError("missing %s" % path)
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise FlowError("unreadable line in %s: %s" % (path, line.strip()))
            figures[name.strip()] = float(value)
    return figures


def route_violations():
    """Detailed router's DRC errors and nets that break the antenna rule."""
    if not os.path.isfile(ROUTE_METRICS):
        raise FlowError("missing %s" % ROUTE_METRICS)
    with open(ROUTE_METRICS) as handle:
        metrics = json.load(handle)
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    for key in keys:
        if key not in metrics or metrics[key] < 0:
            raise FlowError("no %s in %s" % (key, ROUTE_METRICS))
    return sum(int(metrics[key]) for key in keys)


# ------------------------------------------------------------------------------
# Derates read back from the timer's written constraints
# ------------------------------------------------------------------------------

def derate_pct(path):
    """Least global derate over early and late, cell and net delays."""
    if not os.path.isfile(path):
        raise FlowError("missing %s" % path)
    least = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] != "set_timing_derate":
                continue
            flags = [word for word in words[1:] if word.startswith("-")]
            values = [word for word in words[1:] if not word.startswith("-")]
            # A derate on named objects is not a global one.
            if len(values) != 1:
                continue
            value = float(values[0])
            if "-early" in flags:
                sides, pct = ["early"], (1.0 - value) * 100.0
            elif "-late" in flags:
                sides, pct = ["late"], (value - 1.0) * 100.0
            else:
                raise FlowError("derate without -early or -late in %s: %s" % (path, line.strip()))
            kinds = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in flags]
            for side in sides:
                for kind in kinds or ["cell_delay", "net_delay"]:
                    key = (side, kind)
                    least[key] = min(least.get(key, pct), pct)
    wanted = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [" ".join(key) for key in wanted if key not in least]
    if missing:
        raise FlowError("no global derate for %s in %s" % (", ".join(missing), path))
    return round(min(least[key] for key in wanted), 6)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    wall = run_flow()

    corners = {corner: read_figures(os.path.join(TIMING, corner + ".figures"))
               for corner in CORNERS}

    # An unconstrained design reports an infinite slack.
    for corner, figures in corners.items():
        for name in ("setup_slack_ns", "hold_slack_ns", "div_clk_period_ns"):
            if name not in figures:
                raise FlowError("no %s at the %s corner" % (name, corner))
            if abs(figures[name]) > 1e3:
                raise FlowError("%s of %g at the %s corner times no path"
                                % (name, figures[name], corner))

    periods = {figures["div_clk_period_ns"] for figures in corners.values()}
    if len(periods) != 1:
        raise FlowError("div_clk period differs between corners: %s" % sorted(periods))
    period = periods.pop()
    if period <= 0:
        raise FlowError("div_clk period %g ns" % period)

    derates = [derate_pct(os.path.join(TIMING, corner + ".sdc")) for corner in CORNERS]

    figures = [
        ("route_violations", "%d" % route_violations()),
        ("setup_slack_ns", "%.4f" % min(f["setup_slack_ns"] for f in corners.values())),
        ("hold_slack_ns", "%.4f" % min(f["hold_slack_ns"] for f in corners.values())),
        ("counter_clock_mhz", "%.3f" % (1000.0 / period)),
        ("derate_pct", "%.3f" % min(derates)),
    ]
    for name, value in figures:
        print("%s = %s" % (name, value))
    for corner, values in corners.items():
        sys.stderr.write("%s: setup %.4f ns, hold %.4f ns\n"
                         % (corner, values["setup_slack_ns"], values["hold_slack_ns"]))
    sys.stderr.write("flow and timing took %.0f s\n" % wall)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        sys.stderr.write("flow: %s\n" % error)
        sys.exit(1)
