import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 125e-9
CONVERSION = 16 * PERIOD
FIRST_EDGE = 3.0625e-6  # cycle 0 of the first conversion when start rises at 3 us
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|unable to open|mismatched|timestep too small|aborted|no such vector|failed!?$",
                     re.I | re.M)


def signoff_file(name):
    """A file that signoff hands to a command bench, or a clear stop where there is none."""
    path = os.environ.get(f"SIGNOFF_{name}")
    if not path or not Path(path).is_file():
        sys.exit(f"error: $SIGNOFF_{name} names no file; run this bench through signoff")
    return Path(path)


def top_level(folder, extra=None):
    """The top level beside the deck, with the logic image linked in, because ngspice lowers the case of sim_args.
    extra adds lines inside the top level, for a bench's stand-in of the logic."""
    image = ROOT / "build/rtl/sar_ctrl_cosim.vvp"
    if not image.is_file():
        sys.exit("error: build/rtl/sar_ctrl_cosim.vvp is missing; run make first")
    link = folder / "sar_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "cells/luzdriftsar.spice").read_text()
    if "$ROOT/build/rtl/sar_ctrl_cosim.vvp" not in text:
        sys.exit("error: cells/luzdriftsar.spice no longer names $ROOT/build/rtl/sar_ctrl_cosim.vvp")
    text = text.replace("$ROOT/build/rtl/sar_ctrl_cosim.vvp", "./sar_ctrl_cosim.vvp")
    if extra:
        text = text.replace(".ends luzdriftsar", f"{extra}\n.ends luzdriftsar")
    (folder / "luzdriftsar.spice").write_text(text)


def level_source(codes, first_edge=FIRST_EDGE):
    """vin_ext at the code centres, each level set as done rises ahead of its conversion."""
    points = [f"0 {{level({codes[0]})}}"]
    for index, code in enumerate(codes[1:], 1):
        change = first_edge + index * CONVERSION - PERIOD
        points += [f"{change * 1e6:.4f}u {{level({codes[index - 1]})}}", f"{(change + 5e-9) * 1e6:.4f}u {{level({code})}}"]
    lines, line = [], "vvin vin_ext 0 pwl("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    return "\n".join(lines + [line.rstrip() + ")"])


CODE_NODES = "v(vin_ext) v(vdd) " + " ".join(f"v(code{bit})" for bit in range(9, -1, -1))


def deck(title, codes, control="", saves="", pd="pwl(0 {vdd} 100n {vdd} 100.1n 0)", start="pwl(0 0 3u 0 3.0001u {vdd})",
         stop=None, read_codes=True):
    """Back-to-back conversions of the given code centres, by default from a power-down released at 100 ns."""
    stop = stop or FIRST_EDGE + len(codes) * CONVERSION + 50e-9
    read_out = f".include {ROOT}/benches/read_codes.inc" if read_codes else ""
    return f"""{title}
.include {signoff_file("HEADER")}
.include {signoff_file("NETLIST")}
.include {ROOT}/benches/converter.inc
.include luzdriftsar.spice

.func level(code) {{vrefn + (code + 0.5) * (vrefp - vrefn) / 1020}}
{level_source(codes)}
vpd pd_in 0 {pd}
vstart start_in 0 {start}

* KLU takes a fifth less CPU than the default solver here, with the same codes
.option klu
.tran 5n {stop * 1e6:.4f}u 0 5n
.save {CODE_NODES} {saves}

.control
run
let conversions = {len(codes)}
let edges = {FIRST_EDGE * 1e6:.4f}u + 2u * vector(conversions)
{control}
.endc
{read_out}
.end
"""


def simulate(folder, text):
    """Run one deck in its own folder on one thread, and return its log and CPU seconds; any failure
    stops the bench."""
    if not shutil.which("ngspice"):
        sys.exit("error: ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "deck.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / "deck.log").read_text()
    trouble = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
    if code or trouble:
        sys.exit(f"error: ngspice failed in {folder}: {(trouble or [f'exit code {code}'])[0]}")
    return log, usage.ru_utime + usage.ru_stime


def run(folder, text, top=None):
    """simulate() of a deck of the whole converter, with its top level beside it; returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    top_level(folder, top)
    return simulate(folder, text)[0]


def run_all(jobs):
    """Run (folder, deck) pairs side by side, one ngspice process each."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def logic_figure(mode, name):
    """A figure of the routed logic from OpenSTA, through flow/logic_power.sh."""
    done = subprocess.run(["bash", str(ROOT / "flow/logic_power.sh"), mode], cwd=ROOT, capture_output=True, text=True)
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)
    if done.returncode or len(found) != 1:
        sys.exit(f"error: flow/logic_power.sh {mode} gave no {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[0])


def measures(log):
    """The 'name = number' lines of a log."""
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
