import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build/crossings"
RUNS_AT_ONCE = 3

# ss_cold is the sign-off run's own slow and cold corner; the other three are in benches/crossings.toml
CORNERS = ["ss_cold", "ff_hot_low_supply", "ss_passives_low", "ff_passives_high"]

# shortest bench of each block, the figures shown in the table, and the mismatch samples
BENCHES = [
    ("az_loop", ["phase_margin_deg"], 0),
    ("cm_loop", ["cm_pm_az_deg", "cm_pm_trial_deg"], 0),
    ("noise", ["noise_mv", "noise_trial_mv", "noise_sampled_mv", "noise_latch_mv", "trial_gain"], 0),
    ("switches", ["r_b7_max_ohm", "r_b7_max_at_v", "tau_max_ns", "leak_na", "vin_pd_low_na", "vin_pd_high_na"], 0),
    ("sampled_error", ["error_lsb", "full_scale_error_lsb", "plates_lsb", "array_input_lsb", "top_cref_lsb", "top_cref_mv",
                       "top_min_v", "top_max_v", "top_cref_drift_lsb", "sub_drift_lsb", "drift_lsb"], 0),
    ("offset", ["offset_mv", "offset_gain"], 3),
    ("subdac", ["step_error_lsb"], 0),
    ("bias_startup", ["startup_us"], 0),
    ("second_state", ["shift_mv", "awake_shift_mv", "top_v"], 0),
    ("trial_recovery", ["recovery_error_lsb", "decisions_right"], 0),
    ("header", ["vddl_at_rst_fall_fraction", "rst_delay_ns", "ramp_rst_low_v"], 0),
]

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\s*$")
VERDICT = re.compile(r"(?m)^(row \S+, .*)$")


def command(bench, corner, samples):
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"build/signoff/crossings/{bench}-{corner}"]
    if samples:
        line += ["--samples", str(samples), "-j", "1"]
    return line


def run(job):
    """One bench at one corner; returns its figures a run, its verdict lines and its exit code."""
    bench, corner, samples = job
    line = command(bench, corner, samples)
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}-{corner}.log").write_text(" ".join(line) + "\n" + done.stdout + done.stderr)
    runs = {}
    # a deck's figures are in run.log, a command bench's in command.log
    folder = ROOT / f"build/signoff/crossings/{bench}-{corner}/spec/{bench}"
    for log in sorted([*folder.glob("*/run.log"), *folder.glob("*/command.log")]):
        runs[log.parent.name] = dict(FIGURE.findall(log.read_text(errors="replace")))
    return job, runs, VERDICT.findall(done.stdout), done.returncode


def shown(values, samples):
    if not values:
        return "none"
    if not samples:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} of {samples} samples)"


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/crossings.py")
    parser.add_argument("--jobs", type=int, default=RUNS_AT_ONCE, help="simulations at once")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, samples) for bench, _, samples in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    failed = 0
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "run", "figure", "value", "command"])
        for (bench, corner, samples), runs, _, _ in results:
            for name, figures in runs.items():
                for figure, value in figures.items():
                    writer.writerow([bench, corner, name, figure, value, " ".join(command(bench, corner, samples))])

    print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    table = {(job[0], job[1]): runs for job, runs, _, _ in results}
    for bench, figures, samples in BENCHES:
        for figure in figures:
            cells = []
            for corner in CORNERS:
                values = [float(run[figure]) for run in table[(bench, corner)].values() if figure in run]
                cells.append(shown(values, samples))
            print(f"| {bench} | {figure} | " + " | ".join(cells) + " |")

    print()
    for (bench, corner, _), runs, verdicts, code in results:
        for verdict in verdicts:
            print(f"{bench} at {corner}: {verdict}")
        if code or not runs:
            failed += 1
            print(f"{bench} at {corner}: signoff sim exited {code}, see {OUT / f'{bench}-{corner}.log'}")
    print(f"\nfigures in {OUT / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
