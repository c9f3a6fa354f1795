import argparse
import math
import os
import re
import statistics
import sys
from collections import Counter, namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, signoff_file, simulate  # noqa: E402
from cells.make_dac_array import DUMMIES, MAIN, SUB, UNIT  # noqa: E402

PORTS = ["top", "sub", *MAIN, *SUB, "vss"]
NODES = {**{port: port for port in PORTS}, "untied_substrate": "substrate"}
MIM = UNIT.split()[0]
UNIT_SIZE = dict(word.split("=") for word in UNIT.split()[1:])
COMPARATOR_CELLS = ["preamp", "latch", "bias", "ref_decap", "sky130_fd_sc_hd__buf_2"]

# A unit of the kit draws sw_mm_cmim / sqrt(w l) with w and l widened by sw_cap_mim_dw, which is
# 0.15% at 3 um. The band takes the cap corners and the spread of a 320-unit sample.
MISMATCH_PCT = (0.11, 0.19)
FLOATING_OHMS = 1e12  # DC paths that the netlister adds to floating metal

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

Capacitor = namedtuple("Capacitor", "name node1 node2 kind farad")


# EXTRACTED ARRAY

def subcircuit_lines(text, name="dac_array"):
    """The device lines of one subcircuit, with continuation lines joined, as (line number, text)."""
    lines, inside = [], False
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not inside:
            inside = len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name
            continue
        if words and words[0].lower() == ".ends":
            return lines
        if line.startswith("+"):
            if lines:  # else the .subckt line's own continuation
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].split("$")[0].strip())
        elif words and not line.lstrip().startswith("*"):
            lines.append((number, line.split("$")[0].strip()))
    raise ValueError(f"no complete .subckt {name} in the netlist")


def spice_number(word, where):
    found = NUMBER.fullmatch(word)
    if not found:
        raise ValueError(f"{where}: '{word}' is no number")
    value = float(found[1]) * SCALES[found[2].lower()]
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{word}' is no finite number")
    return value


def node(word, where):
    if word.lower() not in NODES:
        raise ValueError(f"{where}: node '{word}' is none of {', '.join(NODES)}")
    return NODES[word.lower()]


def parse_array(text):
    """The capacitors of the extracted dac_array and its ties of substrate to ground, in ohms."""
    capacitors, ties = [], []
    for number, line in subcircuit_lines(text):
        words = line.split()
        where = f"line {number} ({words[0]})"
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 4 or words[3].lower() != MIM:
                raise ValueError(f"{where}: only {MIM} instances are expected in the array")
            settings = {}
            for word in words[4:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise ValueError(f"{where}: '{word}' is no key=value")
                settings[key.lower()] = spice_number(value, where)
            for key in ("m", "mult"):
                if settings.get(key, 1) != 1:
                    raise ValueError(f"{where}: {key}={settings[key]:g}, but every unit must be its own device "
                                     "to draw its own mismatch")
            for key, value in UNIT_SIZE.items():
                if settings.get(key) != float(value):
                    raise ValueError(f"{where}: {key}={settings.get(key)} where a unit has {key}={value}")
            capacitors.append(Capacitor(words[0], node(words[1], where), node(words[2], where), "unit", None))
        elif kind == "C" and len(words) == 4:
            capacitors.append(Capacitor(words[0], node(words[1], where), node(words[2], where), "wire",
                                        spice_number(words[3], where)))
        elif kind == "R" and len(words) == 4:
            ohms = spice_number(words[3], where)
            ends = {word.lower() for word in words[1:3]}
            if ohms >= FLOATING_OHMS:
                continue
            if ends != {"untied_substrate", "0"}:
                raise ValueError(f"{where}: a {ohms:g} Ohm resistor between {words[1]} and {words[2]}, "
                                 "but the array may hold capacitors alone")
            ties.append(ohms)
        else:
            raise ValueError(f"{where}: unexpected line '{line}'")
    if not capacitors:
        raise ValueError("the dac_array subcircuit holds no capacitors")
    return capacitors, ties


def expected_units():
    counts = Counter()
    for bit, count in MAIN.items():
        counts["top", bit] += count
    for bit, count in SUB.items():
        counts["sub", bit] += count
    counts["sub", "top"] += 1  # the terminating unit, turned
    counts["vss", "vss"] += DUMMIES
    return counts


def check_units(capacitors, expected=None):
    """Stops where the MIM units per node pair differ from the generator's."""
    expected = expected_units() if expected is None else Counter(expected)
    found = Counter((one.node1, one.node2) for one in capacitors if one.kind == "unit")
    wrong = [f"{a} {b}: {found[a, b]} units, {expected[a, b]} expected"
             for a, b in sorted(set(found) | set(expected)) if found[a, b] != expected[a, b]]
    if wrong:
        raise ValueError("the extracted array is not the generated one: " + "; ".join(wrong))


# SIMULATION

def mismatch_switch():
    found = re.findall(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*(\d)\s*$", signoff_file("HEADER").read_text())
    if not found:
        sys.exit("error: $SIGNOFF_HEADER sets no MC_MM_SWITCH")
    return int(found[-1])


def caps_deck(capacitors):
    probes = [f"@c.xdac.{one.name.lower()}{'.c1' if one.kind == 'unit' else ''}[capacitance]" for one in capacitors]
    prints = [f"print {' '.join(probes[start:start + 8])}" for start in range(0, len(probes), 8)]
    return "\n".join([
        "dac_array capacitances as evaluated",
        f".include {signoff_file('HEADER')}",
        f".include {signoff_file('NETLIST')}",
        "",
        f"xdac {' '.join(PORTS)} dac_array",
        *(f"rhold{port} {port} 0 1g" for port in PORTS),
        "",
        ".control",
        "op",
        *prints,
        ".endc",
        ".end",
        ""])


def dac_capacitances(folder):
    """(node1, node2, farad, kind) of every capacitor in the extracted array, kind being unit, dummy or wire."""
    return measured_capacitances(folder)[0]


def measured_capacitances(folder):
    """The capacitors of dac_capacitances and the run's CPU seconds."""
    capacitors, _ = parse_array(signoff_file("NETLIST").read_text())
    check_units(capacitors)
    log, seconds = simulate(Path(folder), caps_deck(capacitors))
    values = {name: value for name, value in
              re.findall(r"(?m)^@c\.xdac\.(\w+)(?:\.c1)?\[capacitance\]\s*=\s*(\S+)\s*$", log)}
    result = []
    for one in capacitors:
        if one.name.lower() not in values:
            sys.exit(f"error: ngspice printed no capacitance for {one.name} in {folder}")
        farad = spice_number(values[one.name.lower()], f"{folder}/deck.log, {one.name}")
        if farad <= 0:
            sys.exit(f"error: {one.name} has {farad:g} F in {folder}")
        kind = "dummy" if one.kind == "unit" and one.node1 == one.node2 else one.kind
        result.append((one.node1, one.node2, farad, kind))
    return result, seconds


def substrate_tie():
    _, ties = parse_array(signoff_file("NETLIST").read_text())
    return min(ties) if ties else None


def comparator_deck(bench):
    """A sign-off deck of benches/ with the run's header and cells, its mismatch left to the header."""
    title, *rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    lines = [title, f".include {signoff_file('HEADER')}", f".include {signoff_file('NETLIST')}"]
    for line in rest:
        words = line.split()
        if re.match(r"(?i)\s*\.param\s+mc_mm_switch\s*=", line):
            continue
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            included = ROOT / "benches" / words[1]
            if not included.is_file():
                sys.exit(f"error: benches/{bench}.sp includes {words[1]}, which is not in benches/")
            line = f".include {included}"
        lines.append(line)
    return "\n".join(lines)


def comparator_figure(folder, bench, figure):
    """One figure of the offset or noise bench, run at this corner and sample."""
    log, seconds = simulate(Path(folder), comparator_deck(bench))
    found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        sys.exit(f"error: the {bench} deck printed {len(found)} values of {figure}, in {folder}")
    return spice_number(found[0], f"{folder}/deck.log, {figure}"), seconds


# PARAMETER FILE

def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        sys.exit(f"error: $SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def write_parameters(path, comparator=True):
    """Writes the model's parameter file from simulations at this corner and sample, and returns
    its figures. Without comparator, offset and noise are zero."""
    try:
        return parameters(path, comparator)
    except ValueError as error:
        sys.exit(f"error: {error}")


def parameters(path, comparator):
    folder = Path(environment("DIR")) / "model_params"
    conditions = {"corner": environment("CORNER"), "vdd": environment("VDD"), "vrefp": environment("VREFP"),
                  "vrefn": environment("VREFN"), "temperature": environment("TEMP")}
    switch = mismatch_switch()
    netlist = signoff_file("NETLIST").read_text().lower()
    missing = [cell for cell in COMPARATOR_CELLS if f".subckt {cell.lower()} " not in netlist]
    if comparator and missing:
        sys.exit(f"error: $SIGNOFF_NETLIST lacks {', '.join(missing)}, which the offset and noise decks need")

    jobs = [lambda: measured_capacitances(folder / "caps")]
    if comparator:
        jobs += [lambda: comparator_figure(folder / "offset", "offset", "offset_mv"),
                 lambda: comparator_figure(folder / "noise", "noise", "noise_mv")]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: job(), jobs))
    (capacitors, caps_seconds), *comparator_results = results

    units = [farad for *_, farad, kind in capacitors if kind == "unit"]
    spread_pct = 100 * statistics.stdev(units) / statistics.mean(units)
    if switch and not MISMATCH_PCT[0] <= spread_pct <= MISMATCH_PCT[1]:
        sys.exit(f"error: the units spread by {spread_pct:.4f}% with MC_MM_SWITCH=1, outside "
                 f"{MISMATCH_PCT[0]}% to {MISMATCH_PCT[1]}%, so the kit's mismatch was not drawn per unit")
    if not switch and spread_pct > 1e-6:
        sys.exit(f"error: the units spread by {spread_pct:.4f}% without mismatch")

    figures = {"unit_count": len(units), "unit_sigma_pct": spread_pct, "caps_cpu_s": caps_seconds}
    offset = noise = 0.0
    if comparator:
        (offset_mv, offset_seconds), (noise_mv, noise_seconds) = comparator_results
        offset, noise = offset_mv * 1e-3, noise_mv * 1e-3
        figures.update(offset_mv=offset_mv, noise_mv=noise_mv, offset_cpu_s=offset_seconds, noise_cpu_s=noise_seconds)

    lines = ["# luzdriftsar model parameters, written by benches/model_params.py"]
    if switch:
        lines.append(f"# mismatch sample of seed {os.environ.get('SIGNOFF_SEED') or 'unknown'}")
    for key, value in conditions.items():
        lines.append(f"{key} {value}" if key == "corner" else f"{key} {finite(value, key):g}")
    if comparator:
        lines.append(f"offset {finite(offset, 'offset'):.4e}"
                     "   # V at the top plate; a positive offset makes decision high up to that top-plate step")
        lines.append(f"noise {finite(noise, 'noise'):.4e}    # V rms at the top plate, per decision")
    else:
        lines += ["offset 0   # comparator left ideal in this run", "noise 0"]

    tie = substrate_tie()
    on_substrate = sum(farad for node1, node2, farad, _ in capacitors if "substrate" in (node1, node2))
    if on_substrate:
        state = "floats" if tie is None else f"is tied to ground through {tie:g} Ohm in the simulated netlist"
        lines.append(f"# substrate carries {on_substrate:.4e} F and {state}")
    first = {"unit": "   # one line a MIM unit: NODE1 NODE2 farad, nodes as in the extracted netlist",
             "wire": "   # one line a wiring capacitor of the extraction"}
    order = {pair: index for index, pair in enumerate(expected_units())}
    units_first = sorted((one for one in capacitors if one[3] == "unit"), key=lambda one: order[one[0], one[1]])
    for node1, node2, farad, kind in units_first + [one for one in capacitors if one[3] == "wire"]:
        lines.append(f"{kind} {node1} {node2} {finite(farad, f'{kind} {node1} {node2}'):.6e}{first.pop(kind, '')}")

    Path(path).write_text("\n".join(lines) + "\n")
    return figures


def finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        sys.exit(f"error: {name} is {value}, so no parameter file is written")
    return value


def main():
    parser = argparse.ArgumentParser(description="Write the converter model's parameter file from block simulations.")
    parser.add_argument("output")
    parser.add_argument("--no-comparator", action="store_true", help="ideal comparator: offset and noise 0")
    arguments = parser.parse_args()
    figures = write_parameters(arguments.output, comparator=not arguments.no_comparator)
    print(f"unit_count = {figures['unit_count']}")
    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    for name in ("offset_mv", "noise_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.5g}")
    for name in ("caps_cpu_s", "offset_cpu_s", "noise_cpu_s"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    main()
