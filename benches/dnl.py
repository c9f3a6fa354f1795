import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_run import compile_model, run_model  # noqa: E402
from measure.codes import read_transitions  # noqa: E402
from measure.linearity import dnl_from_transitions  # noqa: E402
from model.model_params import SMALL_TRACK_SIZES, write_parameters  # noqa: E402

# TRANSITIONS BY BISECTION
# The model runs without comparator offset and noise, which move no static DNL, so the sample's
# array alone is drawn and every conversion is deterministic. A ramp of one level an LSB from
# 0.39 V to 1.41 V, beyond both ends of the range, brackets every transition, and each round then
# halves every bracket in one model run over all 1,023 of them.
LOW, HIGH = 0.39, 1.41
RESOLUTION_LSB = 0.01
TARGETS = np.arange(1, 1024)


def convert(folder, parameters, image, levels):
    # Levels run in ascending order, so that each conversion follows a close level, because with
    # the track phase a code can depend on the level before it. Equal levels run once, so that the
    # brackets of a missing code and its neighbour stay equal and its width comes out as nothing.
    distinct, back = np.unique(levels, return_inverse=True)
    _, codes = run_model(folder, parameters, levels=distinct, image=image)
    if len(codes) != len(distinct):
        sys.exit(f"error: the model gave {len(codes)} codes for {len(distinct)} levels in {folder}")
    return codes[back]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    lsb = (vrefp - vrefn) / 1020

    # Each model run ascends by about an LSB a level, so the sampled-error deck runs only its smallest
    # steps, in a fifth of the full table's time, once a sample.
    parameters = folder / "model.params"
    figures = write_parameters(parameters, comparator=False, track_sizes=SMALL_TRACK_SIZES)
    image = compile_model(folder / "model")

    # COARSE RAMP
    ramp = np.arange(LOW, HIGH, lsb)
    codes = convert(folder / "model" / "ramp", parameters, image, ramp)
    if codes[0] != 0 or codes.max() != 1023:
        sys.exit(f"error: the ramp began at code {codes[0]} and reached {codes.max()}, not 0 and 1023")
    first = np.array([np.argmax(codes >= target) for target in TARGETS])
    low, high = ramp[first - 1], ramp[first]

    # BISECTION
    rounds = math.ceil(math.log2(1 / RESOLUTION_LSB))
    for number in range(rounds):
        middle = (low + high) / 2
        reached = convert(folder / "model" / f"round{number}", parameters, image, middle) >= TARGETS
        low = np.where(reached, low, middle)
        high = np.where(reached, middle, high)
    if np.max(high - low) > RESOLUTION_LSB * lsb:
        sys.exit(f"error: a bracket is still {np.max(high - low) / lsb:.4f} LSB wide")

    transitions = folder / "transitions.txt"
    transitions.write_text(f"# count {len(TARGETS)}\n# code, level in V where the code is reached from below\n"
                           + "".join(f"{target} {level:.9f}\n" for target, level in zip(TARGETS, (low + high) / 2)))
    try:
        dnl, worst, missing = dnl_from_transitions(*read_transitions(transitions))
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    np.savetxt(folder / "dnl.txt", np.column_stack((TARGETS[:-1], dnl)), fmt=["%d", "%.4f"], header="code dnl_lsb")

    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    print(f"track_rows = {figures['track_rows']}")
    print(f"bisection_rounds = {rounds}")
    print(f"resolution_lsb = {np.max(high - low) / lsb:.4f}")
    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {len(missing)}")


if __name__ == "__main__":
    main()
