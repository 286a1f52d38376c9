# ------------------------------------------------------------------------------
# test_logic.py  Directed Icarus test of lo_cal, with listed misses
# ------------------------------------------------------------------------------

import os
import re
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def listed_misses():
    path = os.path.join(HERE, "logic", "misses.txt")
    with open(path) as handle:
        return {line.strip() for line in handle
                if line.strip() and not line.startswith("#")}


def test_directed_cases():
    result = subprocess.run([os.path.join(HERE, "logic", "run.sh")],
                            capture_output=True, text=True, timeout=600)
    lines = result.stdout.splitlines()
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert summaries, "the directed test printed no summary:\n" + result.stderr

    passed = [line[6:] for line in lines if line.startswith("PASS  ")]
    failed = [line[6:] for line in lines if line.startswith("FAIL  ")]
    assert len(passed) + len(failed) == sum(int(match.group(1)) + int(match.group(2))
                                            for match in summaries)
    assert passed, "no case passed"

    misses = listed_misses()
    unlisted = [case for case in failed if case.split(":")[0] not in misses]
    assert not unlisted, "failed cases not in tests/logic/misses.txt: %s" % unlisted
    assert any(line == "reset_unknowns = 0" for line in lines)
