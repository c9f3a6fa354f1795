from pathlib import Path

import numpy as np
import pytest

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


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="model run failed"):
        run_model(tmp_path, tmp_path / "absent.params", levels=[0.9])
    assert "cannot open parameter file" in (tmp_path / "model.log").read_text()
