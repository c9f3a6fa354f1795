from pathlib import Path

import numpy as np
import pytest

from benches.model_run import run_model
from benches.sampled_error import HIGH, LOW, UNITS, readings
from cells import make_dac_array
from model import model_params
from model.ideal_parameters import ideal_lines
from model.model_params import (SMALL_TRACK_SIZES, TRACK_SIZES, attenuation, block_deck, check_units, drawn_header,
                                parse_array, parse_gate_table, step_lines, track_levels, track_rows)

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


def test_switches_deck_runs_as_it_stands(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch)
    lines = block_deck("switches").split("\n")
    stand = (model_params.ROOT / "benches/switches.sp").read_text().split("\n")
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
        block_deck("offset", skip="* HOLD LEAKAGE")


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


# TRACK TABLE

def test_full_table_steps_both_ways_about_mid_scale():
    levels = track_levels(TRACK_SIZES, LOW, HIGH)
    steps = np.diff(levels)
    assert levels[:2] == pytest.approx([0.39, 1.41]) and levels[-1] == pytest.approx(0.39)
    assert sorted(steps) == pytest.approx(sorted([*TRACK_SIZES, *(-size for size in TRACK_SIZES)]))
    assert np.max(np.abs((np.array(levels[1:]) + levels[:-1]) / 2 - 0.9)) < 0.061


def test_small_table_steps_both_ways_at_mid_scale():
    assert track_levels(SMALL_TRACK_SIZES, LOW, HIGH) == pytest.approx([0.87, 0.93, 0.87])


def test_steps_beyond_the_range_fail():
    with pytest.raises(ValueError, match="leave 0.39 V to 1.41 V"):
        track_levels((1.2,), LOW, HIGH)


NODES = ["top", "xpre.cref", "vin", "vin_ext", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]


def edge(vin, top, b7=None, b0=None):
    # cref at 0.8859 V, every plate on vin but b7 and b0
    values = {"top": top, "xpre.cref": 0.8859, "vin": vin, "vin_ext": vin, **{f"b{bit}": vin for bit in range(8)}}
    values["b7"] = vin if b7 is None else b7
    values["b0"] = vin if b0 is None else b0
    return values


def echo_log(edges):
    lines = []
    for index, values in enumerate(edges):
        lines.append(f"edge {index}")
        for node in NODES:
            for instant in ("at_edge", "plates_low", "plates_code"):
                lines.append(f"{instant} {node} {values[node]:.6f}")
    lines.append("settling top_cref 1e-06")
    return "\n".join(lines)


def test_track_rows_from_the_deck_readings():
    # b7 carries 128 of the 255 units and b0 one
    levels = [0.87, 0.93, 0.87]
    samples, _ = readings(echo_log([edge(0.87, 0.8860), edge(0.93, 0.8859, b7=0.9298),
                                    edge(0.87, 0.8862, b0=0.8955)]), 3)
    rows = track_rows(levels, samples, UNITS)
    assert [row[0] for row in rows] == pytest.approx([-0.06, 0.0, 0.06])
    assert [row[1] for row in rows] == pytest.approx([0.0255 / 255, 0.0, -0.0002 * 128 / 255], abs=1e-9)
    assert [row[2] for row in rows] == pytest.approx([0.0002, 0.0, -0.0001], abs=1e-9)


@pytest.mark.parametrize("levels, edges, message", [
    ([0.9, 0.96, 0.9, 0.96], [edge(0.9, 0.886)] * 4, "two sampling edges follow a step of 0.06 V"),
    ([0.9, 0.96], [edge(0.9, 0.886)] * 3, "3 sampling edges for 2 levels"),
    ([0.9, 0.96], [edge(0.9, 0.886), edge(0.96, 0.686)], "residue of -0.2"),
    ([0.9, 0.96], [edge(0.9, 0.886), edge(0.96, 0.886, b7=float("nan"))], "drop of nan"),
])
def test_bad_track_rows_fail(levels, edges, message):
    samples = [{"at_edge": values} for values in edges]
    with pytest.raises(ValueError, match=message):
        track_rows(levels, samples, UNITS)


def test_model_reads_the_written_step_lines(tmp_path):
    rows = [(-1.02, -3.562e-4, 1.27e-4), (0.0, 0.0, 0.0), (1.02, -3.097e-4, -6.0e-5)]
    lines = [line for line in ideal_lines() if not line.startswith("step ")] + step_lines(rows)
    (tmp_path / "written.params").write_text("\n".join(lines) + "\n")
    _, codes = run_model(tmp_path / "run", tmp_path / "written.params", levels=[0.39, 1.41, 0.39])
    assert len(codes) == 3
    assert "3 step rows" in (tmp_path / "run" / "model.log").read_text()
