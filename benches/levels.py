import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import deck, run  # noqa: E402
from benches.model_params import write_parameters  # noqa: E402
from benches.model_run import run_model  # noqa: E402
from measure.codes import read_codes  # noqa: E402
from measure.linearity import endpoint_error_lsb  # noqa: E402

# Low and high code centres alternating, back to back with start held high, vin changed as done
# rises. The ends swing top furthest from its auto-zero level when track starts.
CODES = [12, 1008, 140, 880, 330, 690, 505, 518]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / 1020

    # TRANSISTORS AND BLOCK RUNS
    # The converter's run and the model's block runs go side by side, one ngspice thread each.
    with ThreadPoolExecutor(2) as pool:
        converter = pool.submit(run, folder / "converter", deck("levels, converted back to back", CODES))
        blocks = pool.submit(write_parameters, folder / "model.params")
        converter.result()
        figures = blocks.result()
    vin, codes = read_codes(folder / "converter" / "codes.txt")
    (folder / "codes.txt").write_text((folder / "converter" / "codes.txt").read_text())

    # MODEL ON THE SAME LEVELS
    _, model_codes = run_model(folder / "model", folder / "model.params", levels=vin)
    if len(model_codes) != len(codes):
        sys.exit(f"error: the model gave {len(model_codes)} codes for {len(codes)} levels")
    for level, code, model_code in zip(vin, codes, model_codes):
        print(f"level {level:.6f} V: transistors {code}, model {model_code}")

    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"error_lsb = {endpoint_error_lsb(vin, codes, vrefn, lsb):.4f}")
    print(f"model_diff_lsb = {np.max(np.abs(model_codes - codes)):.0f}")


if __name__ == "__main__":
    main()
