import math
from pathlib import Path

import pytest

from cells import make_dac_array
from model import model_params
from model.model_params import (attenuation, az_time_constant, block_deck, capacitance_matrix, check_units,
                                drawn_header, parse_array, parse_gate_table, plate_time_constants, restore_error)

CASES = Path(__file__).parent / "cases" / "model"
UNIT = 19.845e-15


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


# BLOCK DECKS

def signoff_files(tmp_path, monkeypatch, header=""):
    for name, text in (("HEADER", header), ("NETLIST", "")):
        (tmp_path / name).write_text(text)
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))


def test_offset_deck_leaves_mismatch_to_header(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    lines = block_deck("offset").split("\n")
    assert lines[0] == "comparator offset after auto-zero"
    assert lines[1:3] == [f".include {tmp_path / 'HEADER'}", f".include {tmp_path / 'NETLIST'}"]
    assert not [line for line in lines if "mc_mm_switch" in line.lower()]
    assert f".include {model_params.ROOT / 'benches/comparator_fixture.inc'}" in lines


@pytest.mark.parametrize("bench", ["switches", "restore"])
def test_switches_and_restore_decks_run_as_they_stand(tmp_path, monkeypatch, bench):
    signoff_files(tmp_path, monkeypatch)
    lines = block_deck(bench).split("\n")
    stand = (model_params.ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    assert lines[0] == stand[0]
    assert f".include {model_params.ROOT / 'benches/comparator_fixture.inc'}" in lines
    assert [line for line in lines[3:] if not line.startswith(".include")] == \
        [line for line in stand[1:] if not line.startswith(".include")]


def test_switches_deck_without_hold_leakage(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    lines = block_deck("switches", skip="* HOLD LEAKAGE").split("\n")
    assert "wrdata gate_resistance.txt level r7 r6 r5 r4 r3 r2 r1 r0" in lines
    assert len([line for line in lines if line.startswith("dc vsweep")]) == 2
    assert not [line for line in lines if "hold_error_lsb" in line or "leak_na" in line]
    assert lines[-3:-1] == [".endc", ".end"]


def test_missing_section_to_skip_fails(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match="has no line"):
        block_deck("restore", skip="* HOLD LEAKAGE")


def test_restore_deck_steps_as_the_model_reads_it():
    assert model_params.RESTORE_SOURCE in (model_params.ROOT / "benches/restore.sp").read_text()


def test_drawn_header_switches_mismatch_on(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=7\n")
    text = drawn_header(tmp_path / "caps").read_text()
    assert text == "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=7\n"


def test_drawn_header_needs_the_switch(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, "* tt\n.option seed=7\n")
    with pytest.raises(SystemExit, match="sets no MC_MM_SWITCH"):
        drawn_header(tmp_path / "caps")


# GATE TABLE

def test_gate_table_rows():
    rows = parse_gate_table((CASES / "gate_resistance.txt").read_text())
    assert [level for level, _ in rows] == pytest.approx([0.39, 0.40, 0.41, 0.42])
    assert rows[0][1][0] == pytest.approx(237.37296901)
    assert rows[3][1][7] == pytest.approx(2910.6538209)


def spoiled_table(old, new):
    text = (CASES / "gate_resistance.txt").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (spoiled_table("r3  ", "r9  "), "names r3 0 times"),
    (spoiled_table("2.8470791236e+03 \n", "2.847079x236e+03 \n"), "line 4: .* is not all numbers"),
    (spoiled_table("2.8470791236e+03 \n", "\n"), "line 4: 9 values under 10 names"),
    (spoiled_table("2.2933638927e+03", "-2.2933638927e+03"), "line 4: a gate resistance is not between"),
    (spoiled_table("2.2933638927e+03", "nan"), "line 4: .* not finite"),
    (spoiled_table(" 4.1000000000e-01  4.1000000000e-01", " 4.1000000000e-01  3.9500000000e-01"),
     "line 5: vin 0.395 V does not rise"),
    ("\n".join((CASES / "gate_resistance.txt").read_text().split("\n")[:3]), "holds 1 rows"),
    ("", "is empty"),
])
def test_bad_gate_table_fails(text, message):
    with pytest.raises(ValueError, match=message):
        parse_gate_table(text)


# ARRAY FIGURES
# An ideal array of equal units: 255 main units on top, 64 sub-DAC units and the terminating unit on sub.

def ideal_capacitors():
    capacitors = [("top", bit, UNIT, "unit") for bit, count in make_dac_array.MAIN.items() for _ in range(count)]
    capacitors += [("sub", bit, UNIT, "unit") for bit, count in make_dac_array.SUB.items() for _ in range(count)]
    return capacitors + [("sub", "top", UNIT, "unit"), ("vss", "vss", UNIT, "dummy")]


def test_attenuation_of_ideal_array():
    assert attenuation(ideal_capacitors()) == pytest.approx(255 * 65 / (256 * 65 - 1))


def test_plate_time_constants_of_ideal_array():
    # every plate charges through 2 kOhm with all 255 units, then through its own gate
    taus = plate_time_constants(capacitance_matrix(ideal_capacitors()), [100.0] * 8)
    assert taus == pytest.approx([(2000 * 255 + 100 * count) * UNIT for count in make_dac_array.MAIN.values()])


def test_az_time_constant_returns_the_one_that_gave_the_error():
    matrix = capacitance_matrix(ideal_capacitors())
    table = [(0.3, [200.0] * 8), (1.5, [400.0] * 8)]
    taus = plate_time_constants(matrix, [300.0] * 8)  # at 0.9 V
    for az_tau in (20e-9, 50e-9, 120e-9):
        error = restore_error(matrix, taus, az_tau)
        assert az_time_constant(matrix, table, error, 0.9) == pytest.approx(az_tau, rel=1e-9)


def test_az_time_constant_of_fast_plates_is_single_pole():
    # with the plates settled long before the instant, the error is the kick on top decaying with az_tau:
    # step * 255 / 256 * az_tau / (az_tau - tau) * exp(-t / az_tau)
    matrix = capacitance_matrix(ideal_capacitors())
    table = [(0.3, [1.0] * 8), (1.5, [1.0] * 8)]
    tau = plate_time_constants(matrix, [1.0] * 8)[0]
    az_tau = 60e-9
    error = 0.98 * 255 / 256 * az_tau / (az_tau - tau) * math.exp(-400e-9 / az_tau)
    assert az_time_constant(matrix, table, error, 0.9) == pytest.approx(az_tau, rel=1e-6)


@pytest.mark.parametrize("error, level, message", [
    (0.0, 0.9, "gives no auto-zero time constant"),
    (1.0, 0.9, "gives no auto-zero time constant"),
    (1e-4, 1.6, "does not hold 1.6 V"),
])
def test_az_time_constant_out_of_reach_fails(error, level, message):
    matrix = capacitance_matrix(ideal_capacitors())
    table = [(0.3, [200.0] * 8), (1.5, [400.0] * 8)]
    with pytest.raises(ValueError, match=message):
        az_time_constant(matrix, table, error, level)
