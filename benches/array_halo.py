import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/array_halo.toml"
OUT = ROOT / "build/halo"
NETLIST = OUT / "dac_array.spice"
CORNERS = ["tt", "ss_cold", "ff_hot"]
HALO_UM = 200.0  # wider than the whole array (102.6 um x 110.8 um)

FIGURES = ["step_error_lsb", "msb_step_error_lsb", "sub_to_top_ff", "sub_parasitic_ff", "top_parasitic_ff",
           "gain_error_pct"]
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\s*$")
VERDICT = re.compile(r"(?m)^(row \S+, .*)$")
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def fail(message):
    print(f"array-halo: {message}", file=sys.stderr)
    sys.exit(1)


def extract(gds, halo_um):
    OUT.mkdir(parents=True, exist_ok=True)
    raw = OUT / "dac_array_raw.spice"
    raw.unlink(missing_ok=True)
    rcfile = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    environment = dict(os.environ, ARRAY_GDS=str(gds.resolve()), ARRAY_HALO_UM=str(halo_um))
    line = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(ROOT / "layout/extract_halo.tcl")]
    done = subprocess.run(line, cwd=OUT, env=environment, capture_output=True, text=True)
    (OUT / "extract.log").write_text(" ".join(line) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not raw.exists():
        fail(f"Magic failed, see {OUT / 'extract.log'}")
    return raw


def capacitance(value):
    number = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fap]?)", value)
    if not number:
        fail(f"unread capacitance {value}")
    return float(number.group(1)) * SCALE.get(number.group(2), 1.0)


def rewrite(raw, halo_um):
    """Gives the netlist the schematic's ports, and puts the substrate on the bench's ground as the
    sign-off netlist does through its 1 mohm."""
    schematic = (ROOT / "cells/dac_array.spice").read_text()
    ports = re.search(r"(?m)^\.subckt dac_array (.+)$", schematic).group(1).split()
    body = [line.split(" $")[0] for line in raw.read_text().splitlines() if line and line[0] in "XC"]
    nets = {node for line in body for node in line.split()[1:3]}
    missing = [port for port in ports if port not in nets]
    if not body:
        fail("the extracted netlist holds no devices")
    if missing:
        fail(f"the extracted netlist lacks the ports {' '.join(missing)}")

    coupling = 0.0
    lines = [f"* dac_array, extracted by Magic with a coupling halo of {halo_um:g} um (benches/array_halo.py)",
             f".subckt dac_array {' '.join(ports)}"]
    for line in body:
        fields = line.split()
        fields[1:3] = ["0" if node == "VSUBS" else node for node in fields[1:3]]
        if fields[0].startswith("C") and set(fields[1:3]) == {"top", "sub"}:
            coupling += capacitance(fields[3])
        lines.append(" ".join(fields))
    lines.append(".ends dac_array")
    NETLIST.write_text("\n".join(lines) + "\n")
    return coupling * 1e15


def simulate(corner):
    folder = f"build/signoff/array-halo-{corner}"
    line = ["signoff", "sim", CONFIG, "array", "--corner", corner, "--out", folder]
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"array-{corner}.log").write_text(" ".join(line) + "\n" + done.stdout + done.stderr)
    log = ROOT / folder / "spec/array" / corner / "run.log"
    figures = dict(FIGURE.findall(log.read_text(errors="replace"))) if log.exists() else {}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"no {' '.join(missing)} at {corner}, see {OUT / f'array-{corner}.log'}")
    return {name: float(figures[name]) for name in FIGURES}, VERDICT.findall(done.stdout), done.returncode


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/array_halo.py")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--halo", type=float, default=HALO_UM, help="coupling halo in um")
    arguments = parser.parse_args()

    # EXTRACTION
    raw = extract(arguments.gds, arguments.halo)
    coupling = rewrite(raw, arguments.halo)
    print(f"halo_um = {arguments.halo:g}")
    print(f"sub_top_wiring_ff = {coupling:.4f}")

    # BENCH
    # one corner at a time, each a single ngspice run
    results = {corner: simulate(corner) for corner in CORNERS}
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for name in FIGURES:
        print(f"| {name} | " + " | ".join(f"{results[corner][0][name]:.4g}" for corner in CORNERS) + " |")
    for corner in CORNERS:
        for verdict in results[corner][1]:
            print(verdict)
    failed = [corner for corner in CORNERS if results[corner][2]]
    if failed:
        fail(f"signoff sim failed at {' '.join(failed)}, see the rows above and {OUT}/array-CORNER.log")


if __name__ == "__main__":
    main()
