import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_params import write_parameters  # noqa: E402
from benches.model_run import run_model  # noqa: E402
from measure.linearity import dnl_from_histogram  # noqa: E402

# RAMP
# 0.39 V to 1.41 V, beyond both ends of the range, in 16 steps an LSB. The model runs without
# comparator offset and noise, which move no static DNL, so the sample's array alone is drawn.
LOW, HIGH = 0.39, 1.41
STEPS_PER_LSB = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    lsb = (vrefp - vrefn) / 1020

    parameters = folder / "model.params"
    figures = write_parameters(parameters, comparator=False)
    levels = np.arange(LOW, HIGH, lsb / STEPS_PER_LSB)
    _, codes = run_model(folder / "model", parameters, levels=levels)
    (folder / "codes.txt").write_text((folder / "model" / "codes.txt").read_text())

    if codes.min() != 0 or codes.max() != 1023:
        sys.exit(f"error: the ramp reached codes {codes.min()} to {codes.max()}, not both ends")
    dnl, worst, missing = dnl_from_histogram(codes, "ramp", 1, 1022)
    np.savetxt(folder / "dnl.txt", np.column_stack((np.arange(1, 1023), dnl)), fmt=["%d", "%.4f"],
               header="code dnl_lsb")
    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {len(missing)}")


if __name__ == "__main__":
    main()
