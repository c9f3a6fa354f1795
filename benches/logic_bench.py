import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["model/logic_bench.sv", "model/luzdriftsar_model.sv", "rtl/sar_ctrl.sv"]
FIGURES = ["failures", "unknown_outputs"]
SECONDS = 600
SEED = 1


def run(command, log, cwd=None):
    """Runs a command with its output in log, and stops the bench if it fails."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"error: {command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"error: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "ideal_parameters.txt"
    image = folder / "logic_bench.vvp"

    run([sys.executable, "model/ideal_parameters.py", str(parameters)], folder / "ideal_parameters.log")
    run(["iverilog", "-g2012", "-Wall", "-s", "logic_bench", "-o", str(image), *SOURCES], folder / "iverilog.log")
    output = run(["vvp", "-n", str(image), f"+parameters={parameters}", "+noise_off", f"+seed={SEED}"],
                 folder / "logic_bench.log", cwd=folder)

    # every figure exactly once
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"error: the testbench printed {name} {len(found)} times, see {folder / 'logic_bench.log'}")
        values[name] = int(found[0])
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
