import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import deck, run  # noqa: E402
from benches.model_run import read_rows, run_model  # noqa: E402
from measure.codes import read_codes  # noqa: E402
from measure.linearity import endpoint_error_lsb  # noqa: E402
from model.model_params import write_parameters  # noqa: E402

# Low and high code centres alternating in shrinking steps, then full-scale steps from the top of
# the range to codes near the bottom and back, back to back with start held high, vin changed as
# done rises. Every level stays inside the range, so no code clips and the end-point fit holds.
CODES = [12, 1008, 140, 880, 330, 690, 505, 518, 1021, 100, 1021, 73, 2, 1021]

# TOP-PLATE RESIDUE
# top and cref at the end of the last trial (cycle 13), 2 ns before the rising edge that takes
# its decision, after the latch has evaluated and before the logic moves the plates.
RESIDUE_READ = """
let residue_index = 0
echo "# count $&conversions" > residues.txt
while residue_index < conversions
  let decided = edges[residue_index] + 14 * 125n - 2n
  meas tran top_end find v(xdut.top) at=$&decided
  meas tran cref_end find v(xdut.xpreamp.cref) at=$&decided
  let residue_end = top_end - cref_end
  echo "$&top_end $&cref_end $&residue_end" >> residues.txt
  let residue_index = residue_index + 1
end
"""
RESIDUE_NODES = "v(xdut.top) v(xdut.xpreamp.cref)"


def sampled_lsb(codes, residues, attenuation, lsb):
    """The sampled vin in LSB above vrefn: the DAC value of the last trial (bits 9 to 1 as decided,
    bit 0 trialled) less the top-plate residue referred back through the array's attenuation."""
    trials = (np.asarray(codes) & ~1) | 1
    return trials - np.asarray(residues) / (attenuation * lsb)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / 1020

    # TRANSISTORS AND BLOCK RUNS
    # The converter's run and the model's block runs go side by side, one ngspice thread each.
    converter_deck = deck("levels, converted back to back", CODES, control=RESIDUE_READ, saves=RESIDUE_NODES)
    with ThreadPoolExecutor(2) as pool:
        converter = pool.submit(run, folder / "converter", converter_deck)
        blocks = pool.submit(write_parameters, folder / "model.params")
        converter.result()
        figures = blocks.result()
    vin, codes = read_codes(folder / "converter" / "codes.txt")
    (folder / "codes.txt").write_text((folder / "converter" / "codes.txt").read_text())
    try:
        top, cref, residues = np.array(read_rows(folder / "converter" / "residues.txt", 3)).T
    except (OSError, ValueError) as error:
        sys.exit(f"error: the converter's residues are unreadable: {error}")
    if len(residues) != len(codes):
        sys.exit(f"error: the converter gave {len(residues)} residues for {len(codes)} codes")

    # MODEL ON THE SAME LEVELS
    _, model_codes, model_residues = run_model(folder / "model", folder / "model.params", levels=vin, residues=True)
    if len(model_codes) != len(codes):
        sys.exit(f"error: the model gave {len(model_codes)} codes for {len(codes)} levels")

    attenuation = figures["attenuation"]
    sampled = sampled_lsb(codes, residues, attenuation, lsb)
    model_sampled = sampled_lsb(model_codes, model_residues, attenuation, lsb)
    for index, level in enumerate(vin):
        print(f"level {level:.6f} V ({(level - vrefn) / lsb:.3f} LSB): "
              f"transistors code {codes[index]}, top {top[index]:.6f} V, cref {cref[index]:.6f} V, "
              f"residue {residues[index] * 1e3:.4f} mV, sampled {sampled[index]:.4f} LSB; "
              f"model code {model_codes[index]}, residue {model_residues[index] * 1e3:.4f} mV, "
              f"sampled {model_sampled[index]:.4f} LSB")

    print(f"offset_mv = {figures['offset_mv']:.4f}")
    for name in ("drop_up_mv", "residue_up_mv", "drop_down_mv", "residue_down_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"attenuation = {attenuation:.6f}")
    print(f"lsb_mv = {lsb * 1e3:.6f}")
    print(f"error_lsb = {endpoint_error_lsb(vin, codes, vrefn, lsb):.4f}")
    print(f"model_diff_lsb = {np.max(np.abs(model_codes - codes)):.0f}")
    print(f"sampled_diff_lsb = {np.max(np.abs(model_sampled - sampled)):.4f}")


if __name__ == "__main__":
    main()
