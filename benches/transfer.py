import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import deck, run_all  # noqa: E402
from measure.codes import read_codes  # noqa: E402
from measure.linearity import endpoint_error_lsb, endpoint_gain_error_pct  # noqa: E402

# Code centres evenly across full scale, split over four runs of one thread each. The sign-off run
# takes 17 of them, and `make transfer-full` 33 (every other one of which is the sign-off's).
PARTS = 4


def code_centres(count):
    return [6 + round(index * 1008 / (count - 1)) for index in range(count)]


def main():
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 17
    if count < 2:
        sys.exit("error: transfer needs at least two levels for its end-point fit")
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = code_centres(count)
    groups = [codes[part::PARTS] for part in range(PARTS)]
    jobs = [(folder / f"part{part}", deck(f"transfer part {part}", group)) for part, group in enumerate(groups)]
    run_all(jobs)

    lines = []
    for job_folder, _ in jobs:
        vin, codes = read_codes(job_folder / "codes.txt")
        lines += [f"{level:.6f} {code}" for level, code in zip(vin, codes)]
    lines.sort(key=lambda line: float(line.split()[0]))
    (folder / "codes.txt").write_text(f"# count {len(lines)}\n" + "\n".join(lines) + "\n")

    vin, codes = read_codes(folder / "codes.txt")
    print(f"error_lsb = {endpoint_error_lsb(vin, codes):.4f}")
    print(f"gain_error_pct = {endpoint_gain_error_pct(vin, codes):.3f}")


if __name__ == "__main__":
    main()
