# ------------------------------------------------------------------------------
# test_wake.py  The line-capacitance measure of the whole bench
# ------------------------------------------------------------------------------

import pytest

from impetus_lo import spice, wake

# A current step into a resistor with a capacitor behind a 0 V probe, with
# trap and a fixed step as in the wake decks. The pin starts at 20 uA times
# 10 kohm and ends at 50 uA times 10 kohm, so the capacitor takes
# C times 0.3 V between the two measure times.
DECK = """* line capacitance, known answer
iin    0 pin pwl(0 20u 10n 20u 10.5n 50u)
rload  pin 0 10k
viline pin line 0
ciline line 0 {c}
.option method=trap
.save v(pin) i(viline)
.control
tran 2.8p {stop} 0 2.8p
""" + "\n".join(wake.line_measures("pin", "viline", 9e-9, 80e-9)) + """
.endc
.end
"""


@pytest.mark.parametrize("capacitance", [0.2e-12, 1e-12])
def test_line_measure_gives_the_known_capacitance(tmp_path, monkeypatch, capacitance):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = DECK.replace("{c}", "%g" % capacitance).replace("{stop}", "90n")
    figures, _ = spice.run(deck, "line", expect=wake.LINE_FIGURES)
    assert figures["v_line_en"] == pytest.approx(0.2, rel=1e-3)
    assert figures["v_line_end"] == pytest.approx(0.5, rel=1e-3)
    # The bench prints pF to three digits, so the measure must hold to 0.1 %.
    assert figures["c_line"] == pytest.approx(capacitance, rel=1e-3)


def test_wake_deck_carries_the_line_only_when_asked(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("m1 d g s b sg13_lv_nmos w=1u l=0.13u rfmode=1\n")
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "lo_cal.vvp").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(wake, "ROOT", str(tmp_path))
    plain = wake.wake_deck("t", 1e-8, 2e-8, ["v(iref)"], [])
    lined = wake.wake_deck("t", 1e-8, 2e-8, ["v(iref)"], [], c_iref=0.2e-12)
    assert "ciline" not in plain and "viline" not in plain
    assert "viline iref iref_line 0" in lined
    assert "ciline iref_line 0 2e-13" in lined
