# ------------------------------------------------------------------------------
# test_logic.py  lo_cal testbenches, search bench and logic bench
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def bench_module(name):
    path = os.path.join(ROOT, "benches", name + ".py")
    spec = importlib.util.spec_from_file_location("bench_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flow_module(name):
    path = os.path.join(ROOT, "flow", name + ".py")
    spec = importlib.util.spec_from_file_location("flow_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def listed_misses():
    with open(os.path.join(HERE, "logic", "misses.txt")) as handle:
        return {line.strip() for line in handle
                if line.strip() and not line.startswith("#")}


def read_table(name):
    frequencies = []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                frequencies.append(float(line.split()[1]))
    return frequencies


def figure(lines, name):
    values = [line.split("=")[1] for line in lines if line.startswith(name + " = ")]
    assert len(values) == 1, "no single %s line" % name
    return float(values[0])


def run_testbench(folder, plusargs, rtl=os.path.join(ROOT, "rtl", "lo_cal.sv")):
    image = os.path.join(str(folder), "tb_lo_cal.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, rtl,
                    os.path.join(ROOT, "benches", "vco_table.sv"),
                    os.path.join(HERE, "logic", "tb_lo_cal.sv")]
                   + bench_module("logic").kit_models(),
                   check=True, capture_output=True, timeout=300)
    result = subprocess.run(["vvp", "-n", image, "+root=" + ROOT] + plusargs,
                            capture_output=True, text=True, timeout=600)
    return result.stdout.splitlines()


# ------------------------------------------------------------------------------
# Testbench and reset test
# ------------------------------------------------------------------------------

def test_testbench_and_reset():
    result = subprocess.run([os.path.join(HERE, "logic", "run.sh")],
                            capture_output=True, text=True, timeout=900)
    lines = result.stdout.splitlines()
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert len(summaries) == 2, "a top printed no summary:\n" + result.stderr

    passed = [line[6:] for line in lines if line.startswith("PASS  ")]
    failed = [line[6:] for line in lines if line.startswith("FAIL  ")]
    assert len(passed) + len(failed) == sum(int(match.group(1)) + int(match.group(2))
                                            for match in summaries)
    assert len(passed) > 40, "too few cases passed"
    assert figure(lines, "failures") == len(failed)

    unlisted = [case for case in failed if case.split(":")[0] not in listed_misses()]
    assert not unlisted, "failed cases not in tests/logic/misses.txt: %s" % unlisted
    assert figure(lines, "reset_unknowns") == 0
    assert result.returncode == 0, result.stdout[-2000:]


def test_missing_and_garbled_tables_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("# 15 codes\n" + "".join("%d %.4fe9\n" % (code, 6.0 - 0.08 * code)
                                               for code in range(15)))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join("%d %.4fe9\n" % (code, 6.0 - 0.08 * code)
                               for code in range(16)).replace("7 ", "7 x", 1))
    listing = tmp_path / "tables.txt"
    listing.write_text("tests/cases/nokit_table.txt\n%s\n%s\n" % (
        os.path.relpath(str(short), ROOT), os.path.relpath(str(garbled), ROOT)))

    lines = run_testbench(tmp_path, ["+tables=%s" % listing])
    failed = [line for line in lines if line.startswith("FAIL  ")]
    assert [line.split(":")[0] for line in failed] == [
        "FAIL  table nokit_table", "FAIL  table short", "FAIL  table garbled"]
    assert figure(lines, "failures") == 3


# A gate left open fails the gated-clock and quiet cases, and a fifth window
# fails the quiet cases
@pytest.mark.parametrize("good, bad, failing", [
    (".GATE (~finished),", ".GATE (1'b1),", ["gated clock", "quiet after done"]),
    ("running_sync[1] && windows != WINDOWS", "running_sync[1] && !done", ["quiet after done"]),
])
def test_cases_catch_activity_after_done(tmp_path, good, bad, failing):
    with open(os.path.join(ROOT, "rtl", "lo_cal.sv")) as handle:
        text = handle.read()
    assert text.count(good) == 1
    rtl = tmp_path / "lo_cal.sv"
    rtl.write_text(text.replace(good, bad))
    listing = tmp_path / "tables.txt"
    listing.write_text("tests/cases/logic_table_typical.txt\n")

    lines = run_testbench(tmp_path, ["+tables=%s" % listing], str(rtl))
    watched = [line for line in lines if line[6:].startswith(("gated clock", "quiet after done"))]
    assert len(watched) == 6
    for line in watched:
        assert line.startswith("FAIL  ") == line[6:].startswith(tuple(failing)), line
    assert figure(lines, "failures") == 3 * len(failing)


# ------------------------------------------------------------------------------
# Kit-cell netlist
# ------------------------------------------------------------------------------

def flops(count, clock):
    return [["sg13g2_dfrbpq_1", "f%d" % index,
             {"Q": "q%d" % index, "CLK": clock, "D": "d", "RESET_B": "r"}]
            for index in range(count)]


@pytest.mark.parametrize("sinks, buffers", [(4, 0), (10, 3), (64, 20)])
def test_clock_tree_stand_in(sinks, buffers):
    netlist = flow_module("lo_cal_spice")
    cells = netlist.add_clock_trees(flops(sinks, "clk"), {"clk", "d", "r"})
    added = [cell for cell in cells if cell[0] == "sg13g2_buf_8"]
    assert len(added) == buffers

    # Every flop still hangs below clk, and no net drives more than four loads
    drivers = {cell[2]["X"]: cell[2]["A"] for cell in added}
    for cell in cells[:sinks]:
        net = cell[2]["CLK"]
        while net in drivers:
            net = drivers[net]
        assert net == "clk"
    loads = [cell[2].get("CLK", cell[2].get("A")) for cell in cells]
    assert max(loads.count(net) for net in set(loads)) <= 4


def test_clock_tree_stops_on_a_taken_name():
    netlist = flow_module("lo_cal_spice")
    with pytest.raises(SystemExit):
        netlist.add_clock_trees(flops(5, "clk"), {"clk", "clk_tree0_0"})


# ------------------------------------------------------------------------------
# lo_cal in d_cosim
# ------------------------------------------------------------------------------

def test_cosim_smoke_loads_the_built_logic():
    # 662.5 MHz over 16 periods of 20 ns is 212 counts, so every trial keeps
    # its bit
    assert os.path.isfile(os.path.join(ROOT, "build", "rtl", "lo_cal.vvp")), "make rtl"
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, "cosim_smoke.sp")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert figure(lines, "final_code") == 15
    assert 211 <= figure(lines, "final_count") <= 213
    assert 1.40 < figure(lines, "done_us") <= 1.5


# ------------------------------------------------------------------------------
# Search bench
# ------------------------------------------------------------------------------

def test_search_known_answer(tmp_path):
    search = bench_module("search")
    figures = search.search(read_table("logic_table_typical.txt"), str(tmp_path), phases=10)
    assert figures["final_code"] == 7
    # |5.3098 - 5.3| / |5.3098 - 5.2279| GHz
    assert figures["residual_steps"] == pytest.approx(0.1197, abs=2e-4)
    assert 1.40 < figures["settle_us"] <= 1.5


def test_search_takes_worst_residual(tmp_path):
    # Code 9 counts 210.6, so runs end on code 8 (0.5625 steps) or 9 (0.4375)
    search = bench_module("search")
    figures = search.search(read_table("logic_table_edge_below.txt"), str(tmp_path), phases=10)
    log = (tmp_path / "search_tb.log").read_text()
    assert "code  8," in log and "code  9," in log
    assert figures["final_code"] == 8
    assert figures["residual_steps"] == pytest.approx(0.5625, abs=2e-4)


def test_search_rejects_bad_tables(tmp_path):
    search = bench_module("search")
    good = read_table("logic_table_typical.txt")
    for frequencies in (good[:15], good[:8] + [float("nan")] + good[9:], good[:3] + [-1.0] + good[4:]):
        with pytest.raises(search.BenchError):
            search.search(frequencies, str(tmp_path))


def test_search_top_fails_without_table(tmp_path):
    search = bench_module("search")
    image = str(tmp_path / "search_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image] + search.SOURCES, check=True, timeout=300)
    result = subprocess.run(["vvp", "-n", image, "+table=" + str(tmp_path / "nokit.txt")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

def test_logic_bench_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    failures = figure(lines, "failures")
    assert failures == sum(line.startswith("FAIL  ") for line in lines)
    assert failures == sum(line.startswith("FAIL  ") for line in
                           (tmp_path / "tb_lo_cal.log").read_text().splitlines())
    assert figure(lines, "reset_unknowns") == 0


def test_logic_bench_stops_on_errors(tmp_path):
    logic = bench_module("logic")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"1 passed, 0 failed\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("broken", [str(broken)], str(tmp_path))

    silent = tmp_path / "silent.sv"
    silent.write_text("module silent; initial begin $display(\"PASS  case\"); $finish; end endmodule\n")
    lines = logic.simulate("silent", [str(silent)], str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.summary(lines, "silent", "failures")

    logic.KIT_VERILOG = str(tmp_path / "nokit")
    with pytest.raises(logic.BenchError):
        logic.kit_models()

    crashing = tmp_path / "crashing.sv"
    crashing.write_text("module crashing; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("crashing", [str(crashing)], str(tmp_path))

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
