# ------------------------------------------------------------------------------
# test_varactor_pex.py  Varicap step of the layout extraction
# ------------------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPEC = importlib.util.spec_from_file_location(
    "extract", os.path.join(ROOT, "layout", "extract.py"))
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

PORTS = "tank_p tank_n vctrl hold en vdd vss"
VARICAPS = [
    "XC3 gate_n vctrl gate_p vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10",
    "XC4 gate_n vctrl gate_p vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10",
]
FINGERS = [
    "N5 gate_p vctrl sg13_hv_svaricap l=0.8u w=97.69u",
    "N6 gate_n vctrl sg13_hv_svaricap l=0.8u w=97.69u",
    "N7 gate_n vctrl sg13_hv_svaricap l=0.8u w=97.69u",
    "N8 gate_p vctrl sg13_hv_svaricap l=0.8u w=97.69u",
]


def run(tmp_path, varicaps=VARICAPS, fingers=FINGERS):
    schematic = tmp_path / "varactor.spice"
    schematic.write_text("\n".join(
        [f".subckt varactor {PORTS}",
         "XC1 tank_p gate_p cap_cmim w=40u l=40u m=1"] + varicaps + [".ends", ""]))
    raw = tmp_path / "raw.spice"
    raw.write_text("\n".join(
        [f".subckt varactor_flat {PORTS}",
         "X0 tank_p gate_p cap_cmim l=40u w=40u"] + fingers +
        ["C0 gate_p vss 5.2f", "C1 gate_p gate_n 10f", ".ends", ""]))
    return extract.rewrite(str(raw), "varactor", PORTS.split(),
                           extract.schematic_mos(str(schematic)), None,
                           extract.schematic_varicaps(str(schematic)))


def test_adds_both_instances_with_the_schematic_nodes(tmp_path):
    lines = run(tmp_path)
    assert [line for line in lines if "sg13_hv_svaricap" in line] == VARICAPS
    assert [line for line in lines if line[0] == "C"] == ["C0 gate_p vss 5.2f"]
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("varicaps, fingers", [
    (VARICAPS, []),
    ([], FINGERS),
    (VARICAPS, FINGERS[:1] + FINGERS[2:]),
    (VARICAPS, [FINGERS[0].replace("gate_p", "gate_bias")] + FINGERS[1:]),
    ([VARICAPS[0].replace(" vss ", " ")], FINGERS),
    ([VARICAPS[0].replace("Nx=10", "")], FINGERS),
], ids=["no fingers", "no instances", "missing finger", "finger on another net",
        "three nodes", "no Nx"])
def test_fails_on_missing_or_garbled_input(tmp_path, varicaps, fingers):
    with pytest.raises(SystemExit):
        run(tmp_path, varicaps, fingers)


def capacitor_lines(tmp_path, name, capacitors):
    raw = tmp_path / name
    raw.write_text("\n".join(
        [f".subckt varactor_flat {PORTS}"] + capacitors + [".ends", ""]))
    lines = extract.rewrite(str(raw), "varactor", PORTS.split(), [], None)
    return [line for line in lines if line[0] == "C"]


def test_capacitors_come_out_in_one_order(tmp_path):
    # Magic lists capacitors and their nodes in another order on each run
    first = capacitor_lines(tmp_path, "a.spice", [
        "C0 vdd tank_p 1.5f", "C1 tank_n tank_p 2f", "C2 en vss 0.3f"])
    second = capacitor_lines(tmp_path, "b.spice", [
        "C0 vss en 0.3f", "C1 tank_p vdd 1.5f", "C2 tank_p tank_n 2f"])
    assert first == second == [
        "C0 en vss 0.3f", "C1 tank_n tank_p 2f", "C2 tank_p vdd 1.5f"]
