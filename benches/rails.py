import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import CONVERSION, FIRST_EDGE, PERIOD, deck, simulate, top_level  # noqa: E402
from measure.codes import read_codes  # noqa: E402
from measure.ringing import read_wrdata, ringing  # noqa: E402

# One conversion after a power-down release. Code 300 puts the MSB on vrefp when track falls in
# cycle 3 and drops it at cycle 5, so the largest plate moves both ways.
CODE = 300
STOP = FIRST_EDGE + CONVERSION + 50e-9

# Supply and references against the chip's own vss, and vss against the board
RAILS = {"dd": "v(vdd) - v(vss)", "rp": "v(vrefp) - v(vss)", "rn": "v(vrefn) - v(vss)", "ss": "v(vss)"}

# EVENTS
# Clock edges of cycle 1 in track, where only the clock moves, and the MSB trial edges
EVENTS = {
    "clock_rise": FIRST_EDGE + PERIOD,
    "clock_fall": FIRST_EDGE + 1.5 * PERIOD,
    "msb_on": FIRST_EDGE + 3.5 * PERIOD,
    "msb_off": FIRST_EDGE + 5 * PERIOD,
}
WINDOW = 60e-9  # up to the next clock edge
TAIL = 10e-9  # settled level
THRESHOLD = 1e-3


def usage_figure(log, label):
    found = re.findall(rf"(?m)^\s*{label}\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        sys.exit(f"error: the log gives {len(found)} values of '{label}'")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "run"
    folder.mkdir(parents=True, exist_ok=True)
    control = "\n".join(f"let {name} = {expression}" for name, expression in RAILS.items())
    control += f"\nwrdata rails.txt {' '.join(RAILS)}\nrusage all"
    top_level(folder)
    log, cpu = simulate(folder, deck("rails: supply and reference ringing, one conversion after release", [CODE],
                                     control=control, saves="v(vdd) v(vss) v(vrefp) v(vrefn)", stop=STOP))

    _, codes = read_codes(folder / "codes.txt")
    if len(codes) != 1:
        sys.exit(f"error: expected one code, got {len(codes)}")
    print(f"code = {codes[0]}")

    time, columns = read_wrdata(folder / "rails.txt", len(RAILS))
    for node, value in zip(RAILS, columns):
        for event, start in EVENTS.items():
            found = ringing(time, value, start, start + WINDOW, TAIL, THRESHOLD)
            name = f"{node}_{event}"
            print(f"{name}_peak_mv = {found.peak * 1e3:.4f}")
            print(f"{name}_decay_ns = {found.decay * 1e9:.3f}")
            print(f"{name}_settle_ns = {found.settle * 1e9:.3f}")
            print(f"{name}_crossings = {found.crossings}")
            if found.frequency is None:
                print(f"# {name}: fewer than three crossings before the decay time, so no frequency")
            else:
                print(f"{name}_freq_ghz = {found.frequency / 1e9:.3f}")

    # CPU
    points = usage_figure(log, "Transient timepoints")
    analysis = usage_figure(log, "Transient analysis time")
    print(f"time_points = {points:.0f}")
    print(f"rejected_points = {usage_figure(log, 'Rejected timepoints'):.0f}")
    print(f"analysis_s = {analysis:.2f}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"cpu_per_us_s = {cpu / (STOP * 1e6):.3f}")


if __name__ == "__main__":
    main()
