import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.codes import read_codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/model_bench.sv", "model/luzdriftsar_model.sv", "rtl/sar_ctrl.sv"]


def compile_model(folder):
    """The model's Icarus image, built in the bench's own folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            sys.exit(f"error: {tool} is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / name) for name in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not image.is_file():
        sys.exit(f"error: the model does not compile:\n{done.stdout}{done.stderr}")
    return image


def read_rows(path, width):
    """The rows of a file of "# count N" and N lines of width numbers each, as a list of tuples."""
    count, rows = None, []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if words[1:2] == ["count"] and len(words) == 3 and count is None:
                count = int(words[2])
            continue
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path} line {number}: '{line}' holds no {width} numbers") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: '{line}' holds no {width} finite numbers")
        rows.append(values)
    if count is None or count != len(rows):
        raise ValueError(f"{path}: {len(rows)} rows for a count of {count}")
    return rows


def run_model(folder, parameters, levels=None, sine=None, noise=False, seed=1, image=None, residues=False):
    """Codes of the model for held levels, or for a sine given as (middle, amplitude, frequency,
    count). Returns the sampled vin and the codes, as read from the model's code file, and with
    residues also top against the auto-zero level at each conversion's last decision, in volts.
    image is a model already compiled by compile_model."""
    image = image or compile_model(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    residue_file = folder / "residues.txt"
    codes.unlink(missing_ok=True)
    residue_file.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(image), f"+parameters={parameters}", f"+codes={codes}", f"+seed={seed}"]
    if levels is not None:
        (folder / "levels.txt").write_text("".join(f"{level:.9f}\n" for level in levels))
        arguments.append(f"+levels={folder / 'levels.txt'}")
    else:
        middle, amplitude, frequency, count = sine
        arguments += [f"+middle={middle:.9f}", f"+amplitude={amplitude:.9f}", f"+frequency={frequency:.6f}",
                      f"+count={count}"]
    if not noise:
        arguments.append("+noise_off")
    if residues:
        arguments.append(f"+residues={residue_file}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"error: the model run failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    try:
        vin, result = read_codes(codes)
        if not residues:
            return vin, result
        return vin, result, np.array([row[0] for row in read_rows(residue_file, 1)])
    except (OSError, ValueError) as error:
        sys.exit(f"error: the model's codes are unreadable: {error}")
