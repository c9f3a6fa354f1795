from pathlib import Path

import numpy as np
import pytest

from benches.levels import sampled_lsb
from model.model_params import attenuation
from benches.model_run import run_model
from measure import dnl_from_histogram
from model.ideal_parameters import write

CASES = Path(__file__).parent / "cases" / "model"
LSB = 1 / 1020
VREFN = 0.4


def centre(code):
    return VREFN + (np.asarray(code, dtype=float) + 0.5) * LSB


# KNOWN ANSWERS

def test_ideal_array_gives_every_ideal_code(tmp_path):
    write(tmp_path / "ideal.params")
    codes = np.arange(1024)
    _, result = run_model(tmp_path / "run", tmp_path / "ideal.params", levels=centre(codes))
    assert np.array_equal(result, codes)


def ramp_dnl(folder, scale):
    # codes 500 to 523 from a ramp of 64 steps an LSB around the transition of b7
    folder.mkdir()
    write(folder / "array.params", scale=scale)
    levels = np.arange(VREFN + 498 * LSB, VREFN + 526 * LSB, LSB / 64)
    _, codes = run_model(folder / "run", folder / "array.params", levels=levels)
    dnl, _, missing = dnl_from_histogram(codes, "ramp", 500, 523)
    assert missing == []
    return dnl[511 - 500]


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_one_larger_or_smaller_unit_moves_dnl_at_its_bit(tmp_path, factor):
    # One of b7's units changed by 10% moves the transition into code 512 by 0.1 unit, and a unit
    # is 4 LSB, so code 511 widens or narrows by 0.4 LSB. The mean width of the 24 codes moves by
    # a 24th of that.
    ideal = ramp_dnl(tmp_path / "ideal", None)
    changed = ramp_dnl(tmp_path / "changed", {("b7", 17): factor})
    assert changed - ideal == pytest.approx(4 * (factor - 1) * 23 / 24, abs=0.04)


# TRACK PHASE
# Code centre 900 after a conversion of a low or a high level. A plate that cannot follow vin
# in track keeps part of its last trial's reference, and a drop or a residue that grows with the
# step of vin moves the sample, so the code depends on the level before it.

def code_after(folder, previous, **options):
    folder.mkdir()
    write(folder / "array.params", **options)
    _, codes = run_model(folder / "run", folder / "array.params", levels=centre([previous, 900]))
    return codes[1]


@pytest.mark.parametrize("options, memory", [
    ({}, False),
    ({"gate_ohms": 2000.0}, False),
    ({"gate_ohms": 1e6}, True),
    ({"gate_ohms": [1e6, 250, 250, 250, 250, 250, 250, 250]}, True),
    ({"gate_ohms": [250, 250, 250, 250, 250, 250, 250, 1e6]}, False),
    ({"steps": [(-1.8, 0.05, 0.0), (1.8, -0.05, 0.0)]}, True),
    ({"steps": [(-1.8, 0.0, -0.05), (1.8, 0.0, 0.05)]}, True),
])
def test_previous_level_shows_only_in_a_slow_track_phase(tmp_path, options, memory):
    # b7's 128 units behind 1 MOhm take 2.5 us, and b0's one unit 20 ns, against 560 ns of track
    after_low = code_after(tmp_path / "low", 100, **options)
    after_high = code_after(tmp_path / "high", 1000, **options)
    if memory:
        assert abs(after_high - after_low) > 10
    else:
        assert after_low == after_high == 900


def test_step_table_moves_the_sample(tmp_path):
    # From 300 to 700 and on to 650, the second sample follows a step of about +0.39 V and the third
    # one of -0.05 V, each with the drop and residue interpolated at its step. A drop moves the sample
    # as vin does. A residue r on top, with sub floating in the trials, moves top as a change of
    # -r C_top / C_main at vin would, where top carries the 255 main units and the terminating one.
    steps = [(-1.8, 0.018, -0.009), (0.0, 0.0, 0.0), (1.8, -0.036, 0.018)]
    write(tmp_path / "table.params", steps=steps)
    capacitors = [(words[1], words[2], float(words[3]), "unit")
                  for words in (line.split() for line in (tmp_path / "table.params").read_text().split("\n"))
                  if words and words[0] == "unit"]
    levels = centre([300, 700, 650]) + np.array([0.2, -0.1, 0.3]) * LSB
    _, codes, residues = run_model(tmp_path / "run", tmp_path / "table.params", levels=levels, residues=True)
    step = np.diff(levels, prepend=levels[0])
    drop = np.interp(step, [row[0] for row in steps], [row[1] for row in steps])
    residue = np.interp(step, [row[0] for row in steps], [row[2] for row in steps])
    loading = 1 - 64 / (64 + 255 / 256)
    expected = (levels + drop - residue * 256 / 255 - VREFN) / LSB + loading * ((codes & 3) | 1)
    assert drop[1] - residue[1] * 256 / 255 == pytest.approx(-0.03 * step[1], rel=0.01)
    assert sampled_lsb(codes, residues, attenuation(capacitors), LSB) == pytest.approx(expected, abs=1e-3)


def test_residue_gives_the_sampled_level(tmp_path):
    # The last trial's DAC value less the residue over the attenuation is the level. Bits 1 and 0
    # weigh g = 4 Cs / (4 Cs + Cser) of their nominal value in the split array, with Cser the
    # terminating unit in series with the rest of top, so the sampled value comes out high by
    # (1 - g) times the sub-DAC's part of the trial.
    write(tmp_path / "ideal.params")
    capacitors = [(words[1], words[2], float(words[3]), "unit")
                  for words in (line.split() for line in (tmp_path / "ideal.params").read_text().split("\n"))
                  if words and words[0] == "unit"]
    gain = attenuation(capacitors)
    assert gain == pytest.approx(255 * 65 / (256 * 65 - 1))
    targets = np.array([0, 1, 300, 511, 512, 1022, 1023])
    levels = centre(targets) + np.array([0.3, -0.2, 0.45, -0.45, 0.1, 0.0, -0.3]) * LSB
    _, codes, residues = run_model(tmp_path / "run", tmp_path / "ideal.params", levels=levels, residues=True)
    assert np.array_equal(codes, targets)
    loading = 1 - 64 / (64 + 255 / 256)
    expected = (levels - VREFN) / LSB + loading * ((codes & 3) | 1)
    assert sampled_lsb(codes, residues, gain, LSB) == pytest.approx(expected, abs=1e-3)


# BAD PARAMETER FILES
# Each case spoils one line of the ideal file, so the model fails on that line alone.

def spoiled(folder, old, new):
    write(folder / "ideal.params")
    text = (folder / "ideal.params").read_text()
    assert old in text
    (folder / "spoiled.params").write_text(text.replace(old, new, 1))
    return folder / "spoiled.params"


@pytest.mark.parametrize("old, new, message", [
    ("noise 0\n", "noise 0.2mV\n", "line 7 is not 'NAME NUMBER'"),
    ("noise 0\n", "", "lacks one of"),
    ("unit top b7", "unit top b8", "is not 'KIND NODE NODE FARAD'"),
    ("unit top b7 1.98", "unit top b7 x1.98", "is not 'KIND NODE NODE FARAD'"),
    ("unit sub top", "# unit sub top", "no terminating unit"),
    ("vrefn 0.4", "vrefn 1.6", "gives vdd"),
    ("noise 0\n", "noise 0\naz_tau 1.0000e-09\n", "line 8 has an unknown name"),
    ("gate 1.8 250", "gate 1.8 25x0", "line 9 is not 'gate VIN R7 R6 R5 R4 R3 R2 R1 R0'"),
    ("gate 1.8 250 250 250 250 250 250 250 250", "gate 1.8 250 250 250 250 250 250 250", "line 9 is not 'gate VIN"),
    ("gate 1.8 250 250 250 250 250 250 250 250", "gate 1.8 250 250 250 250 250 250 250 2.5kOhm", "line 9 is not"),
    ("gate 1.8", "gate 0", "with vin rising"),
    ("gate 1.8 250", "gate 1.8 0", "gives a gate resistance of 0 Ohm"),
    ("gate 1.8 250 250 250 250 250 250 250 250\n", "", "gives 1 gate rows, at least two"),
    ("step 1.8 0 0", "step 1.8 0 0.1mV", "line 11 is not 'step STEP DROP RESIDUE'"),
    ("step 1.8 0 0", "step 1.8 0", "line 11 is not 'step STEP DROP RESIDUE'"),
    ("step 1.8 0 0", "step 1.8 x0 0", "line 11 is not 'step STEP DROP RESIDUE'"),
    ("step 1.8 0 0", "step 1.8 0.2 0", "line 11 is not 'step STEP DROP RESIDUE'"),
    ("step 1.8 0 0", "step -1.8 0 0", "with the step rising"),
    ("step 1.8 0 0\n", "", "gives 1 step rows, at least two"),
    ("step -1.8 0 0\nstep 1.8 0 0\n", "", "gives 0 step rows, at least two"),
])
def test_spoiled_parameter_file_fails(tmp_path, old, new, message):
    path = spoiled(tmp_path, old, new)
    with pytest.raises(SystemExit, match="model run failed"):
        run_model(tmp_path / "run", path, levels=[0.9])
    assert message in (tmp_path / "run" / "model.log").read_text()


def test_ideal_file_with_comments_runs(tmp_path):
    path = spoiled(tmp_path, "noise 0\n", "noise 0   # ideal comparator\n")
    _, codes = run_model(tmp_path / "run", path, levels=[0.9])
    assert codes.tolist() == [510]


def test_level_outside_the_gate_table_fails(tmp_path):
    path = spoiled(tmp_path, "gate 1.8", "gate 1.2")
    with pytest.raises(SystemExit, match="model run failed"):
        run_model(tmp_path / "run", path, levels=[0.9, 1.3])
    assert "vin 1.3 V lies outside the gate table" in (tmp_path / "run" / "model.log").read_text()


def test_step_outside_the_table_fails(tmp_path):
    path = spoiled(tmp_path, "step -1.8 0 0\nstep 1.8 0 0\n", "step -0.1 0 0\nstep 0.1 0 0\n")
    with pytest.raises(SystemExit, match="model run failed"):
        run_model(tmp_path / "run", path, levels=[0.5, 0.9])
    assert "a step of vin of 0.4 V lies outside the step table" in (tmp_path / "run" / "model.log").read_text()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="model run failed"):
        run_model(tmp_path, tmp_path / "absent.params", levels=[0.9])
    assert "cannot open parameter file" in (tmp_path / "model.log").read_text()
