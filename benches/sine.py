import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_run import run_model  # noqa: E402
from measure.spectrum import sndr_db  # noqa: E402
from model.model_params import write_parameters  # noqa: E402

# RECORD
# 16384 conversions hold 983 cycles, 29.999 kHz at 500 kS/s. 983 is prime, so no two samples
# share a phase and the record is coherent without a window. Neighbouring phases lie at most
# 2 pi A / 16384 = 0.2 LSB apart, so every code gets about ten samples at mid-scale and none is
# left empty by the comparator's noise, as happened in a quarter as long a record.
COUNT = 16384
CYCLES = 983
RATE = 500e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    lsb = (vrefp - vrefn) / 1020
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # A row without samples gets a header with the kit's mismatch off, which would leave the array
    # on nominal units, so the units are drawn with the run's seed all the same. The comparator's
    # offset and noise decks keep the header's setting.
    parameters = folder / "model.params"
    figures = write_parameters(parameters, draw_units=True)

    # Peaks half an LSB inside the first and the last code, so that both are hit
    middle = vrefn + 512 * lsb
    amplitude = 511.5 * lsb
    frequency = CYCLES / COUNT * RATE
    _, codes = run_model(folder / "model", parameters, sine=(middle, amplitude, frequency, COUNT), noise=True, seed=seed)
    (folder / "codes.txt").write_text((folder / "model" / "codes.txt").read_text())

    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"noise_mv = {figures['noise_mv']:.4f}")
    print(f"drop_down_mv = {figures['drop_down_mv']:.4f}")
    print(f"residue_down_mv = {figures['residue_down_mv']:.4f}")
    print(f"frequency_khz = {frequency / 1e3:.3f}")
    print(f"codes_hit = {len(set(codes.tolist()))}")
    print(f"sndr_db = {sndr_db(codes, CYCLES):.3f}")


if __name__ == "__main__":
    main()
