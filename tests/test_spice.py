# ------------------------------------------------------------------------------
# test_spice.py  Figure parsing and the deck runner
# ------------------------------------------------------------------------------

import pytest

from impetus_lo import spice

DECK = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def test_parse_figures_reads_name_number_lines():
    text = "x = 1.5e3\nnoise line\nv(b) = 2\ny=-0.25\n"
    assert spice.parse_figures(text) == {"x": 1500.0, "y": -0.25}


def test_run_returns_a_known_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures, _ = spice.run(DECK, "divider", expect=["vb"])
    assert figures["vb"] == pytest.approx(0.9, rel=1e-6)


def test_run_fails_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "divider", expect=["vc"])


def test_run_fails_on_a_broken_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a\n.control\ntran 1n 10n\n.endc\n.end\n",
                  "broken", expect=["vb"])


def test_run_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "divider")
