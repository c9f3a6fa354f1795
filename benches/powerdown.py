import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import deck, logic_figure, measures, run  # noqa: E402

# Liberty gives the logic's leakage at 1.95 V; the ngspice run uses it as a resistor on vddl.
LIBERTY_VOLTS = 1.95
WINDOW = "from=2.0625u to=4.0625u"  # 16 clock periods, with the clock left running


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    leakage_nw = logic_figure("leakage", "logic_leakage_nw")
    ohms = LIBERTY_VOLTS ** 2 / (leakage_nw * 1e-9)
    load = f"rlogic_leakage vddl vss {ohms:.6g} $ routed logic, leakage at ff_100C_1v95"

    # pd held high from the start, so the operating point is the power-down state
    control = "\n".join(f"meas tran {name} avg i({source}) {WINDOW}" for name, source in
                        (("supply_a", "vvdd"), ("refp_a", "vvrefp"), ("refn_a", "vvrefn")))
    text = deck("power-down current", [512], control=control, saves="i(vvdd) i(vvrefp) i(vvrefn)",
                pd="{vdd}", start="0", stop=4.1e-6, read_codes=False)
    log = run(folder / "run", text, top=load)
    if "transient op" in log.lower():
        sys.exit("error: the power-down operating point did not converge, so its state is not settled")

    found = measures(log)
    amps = [abs(found[name]) for name in ("supply_a", "refp_a", "refn_a")]
    print(f"supply_na = {amps[0] * 1e9:.3f}")
    print(f"vrefp_na = {amps[1] * 1e9:.3f}")
    print(f"vrefn_na = {amps[2] * 1e9:.3f}")
    print(f"logic_leakage_nw = {leakage_nw:.3f}")
    print(f"current_na = {sum(amps) * 1e9:.3f}")


if __name__ == "__main__":
    main()
