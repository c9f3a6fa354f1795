import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import FIRST_EDGE, CONVERSION, deck, logic_figure, measures, run  # noqa: E402

# Six conversions back to back; power is averaged over the last four, a whole number of conversions.
CODES = [100, 920, 300, 700, 512, 60]
START = FIRST_EDGE + 2 * CONVERSION
STOP = FIRST_EDGE + 6 * CONVERSION


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    window = f"from={START * 1e6:.4f}u to={STOP * 1e6:.4f}u"
    control = "\n".join(f"meas tran {name} avg i({source}) {window}" for name, source in
                        (("supply_a", "vvdd"), ("refp_a", "vvrefp"), ("refn_a", "vvrefn")))
    control += f"\nmeas tran supply_v avg v(vdd_ext) {window}\nmeas tran refp_v avg v(vrefp_ext) {window}\nmeas tran refn_v avg v(vrefn_ext) {window}"
    log = run(folder / "run", deck("active power", CODES, control=control,
                                   saves="i(vvdd) i(vvrefp) i(vvrefn) v(vdd_ext) v(vrefp_ext) v(vrefn_ext)"))
    found = measures(log)

    # a source delivers -V * I in ngspice's sign; the references' net charge is counted as it is
    analog_w = -sum(found[f"{name}_v"] * found[f"{name}_a"] for name in ("supply", "refp", "refn"))
    logic_uw = logic_figure("active", "logic_power_uw")
    print(f"analog_uw = {analog_w * 1e6:.3f}")
    print(f"logic_uw = {logic_uw:.3f}")
    print(f"power_uw = {analog_w * 1e6 + logic_uw:.3f}")


if __name__ == "__main__":
    main()
