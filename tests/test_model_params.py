from pathlib import Path

import pytest

from benches import model_params
from benches.model_params import check_units, comparator_deck, parse_array
from cells import make_dac_array

CASES = Path(__file__).parent / "cases" / "model"


def generated_array(drop=None):
    # the generator's schematic has the extracted netlist's form, one instance a unit
    return "\n".join(line for line in make_dac_array.lines() if line != drop)


# EXTRACTED NETLIST

def test_small_array_node_pairs():
    capacitors, ties = parse_array((CASES / "small_array.spice").read_text())
    assert [(one.name, one.node1, one.node2, one.kind) for one in capacitors] == [
        ("X0", "top", "b7", "unit"),
        ("X1", "sub", "st", "unit"),
        ("X2", "sub", "top", "unit"),
        ("X3", "vss", "vss", "unit"),
        ("Cw0", "b0", "b1", "wire"),
        ("Cw1", "top", "substrate", "wire"),
        ("Cw2", "substrate", "vss", "wire"),
    ]
    assert capacitors[5].farad == pytest.approx(27.1022e-15)
    assert ties == [pytest.approx(1e-3)]


def test_small_array_counts_against_its_own_list():
    capacitors, _ = parse_array((CASES / "small_array.spice").read_text())
    check_units(capacitors, {("top", "b7"): 1, ("sub", "st"): 1, ("sub", "top"): 1, ("vss", "vss"): 1})


@pytest.mark.parametrize("text, message", [
    ((CASES / "unit_with_m2.spice").read_text(), r"line 4 \(X1\): m=2"),
    ((CASES / "small_array.spice").read_text().replace("X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                                       "X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 mult=4"),
     r"line 3 \(X0\): mult=4"),
    ((CASES / "garbled_value.spice").read_text(), r"line 7 \(Cw0\): '7,45356e-15' is no number"),
    ((CASES / "small_array.spice").read_text().replace("Cw0 b0 b1", "Cw0 b0 vdd"), "node 'vdd'"),
    ((CASES / "small_array.spice").read_text().replace("Rsubstrate untied_substrate 0", "Rsubstrate top 0"),
     "resistor between top and 0"),
    ((CASES / "small_array.spice").read_text().replace(".ends dac_array", ""), "no complete .subckt dac_array"),
])
def test_bad_array_fails(text, message):
    with pytest.raises(ValueError, match=message):
        parse_array(text)


def test_generated_array_has_every_unit():
    capacitors, _ = parse_array(generated_array())
    check_units(capacitors)
    assert len(capacitors) == 396


def test_missing_unit_fails():
    capacitors, _ = parse_array(generated_array(drop="xm_b5_7 top b5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3"))
    with pytest.raises(ValueError, match="top b5: 31 units, 32 expected"):
        check_units(capacitors)


# COMPARATOR DECKS

def test_offset_deck_leaves_mismatch_to_header(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    lines = comparator_deck("offset").split("\n")
    assert lines[0] == "comparator offset after auto-zero"
    assert lines[1:3] == [f".include {tmp_path / 'HEADER'}", f".include {tmp_path / 'NETLIST'}"]
    assert not [line for line in lines if "mc_mm_switch" in line.lower()]
    assert f".include {model_params.ROOT / 'benches/comparator_fixture.inc'}" in lines
