import shutil
import subprocess
import sys
from pathlib import Path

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


def run_model(folder, parameters, levels=None, sine=None, noise=False, seed=1):
    """Codes of the model for held levels, or for a sine given as (middle, amplitude, frequency,
    count). Returns the sampled vin and the codes, as read from the model's code file."""
    image = compile_model(folder)
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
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
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"error: the model run failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    try:
        return read_codes(codes)
    except (OSError, ValueError) as error:
        sys.exit(f"error: the model's codes are unreadable: {error}")
