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
MODEL_NODES = ["top", "sub", *MAIN, *SUB, "vss", "substrate"]  # the model's order
MIM = UNIT.split()[0]
UNIT_SIZE = dict(word.split("=") for word in UNIT.split()[1:])
BLOCK_CELLS = ["dac_switches", "preamp", "latch", "bias", "ref_decap", "supply_decap", "sky130_fd_sc_hd__buf_2"]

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


def caps_deck(capacitors, header=None):
    probes = [f"@c.xdac.{one.name.lower()}{'.c1' if one.kind == 'unit' else ''}[capacitance]" for one in capacitors]
    prints = [f"print {' '.join(probes[start:start + 8])}" for start in range(0, len(probes), 8)]
    return "\n".join([
        "dac_array capacitances as evaluated",
        f".include {header or signoff_file('HEADER')}",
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


def drawn_header(folder):
    """The run's header with the kit's mismatch switched on, so that the units are drawn with the
    run's seed where signoff leaves mismatch off (a row without samples)."""
    text = signoff_file("HEADER").read_text()
    text, count = re.subn(r"(?im)^(\s*\.param\s+mc_mm_switch\s*=\s*)\d\s*$", r"\g<1>1", text)
    if not count:
        sys.exit("error: $SIGNOFF_HEADER sets no MC_MM_SWITCH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    return folder / "header.spice"


def measured_capacitances(folder, draw=False):
    """The capacitors of dac_capacitances and the run's CPU seconds. draw takes the units from the
    kit's mismatch model whatever the header sets."""
    folder = Path(folder)
    capacitors, _ = parse_array(signoff_file("NETLIST").read_text())
    check_units(capacitors)
    log, seconds = simulate(folder, caps_deck(capacitors, drawn_header(folder) if draw else None))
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


def block_deck(bench, skip=None):
    """A sign-off deck of benches/ with the run's header and cells, its mismatch left to the header.
    skip names the comment line of a control section that is left out, up to the end of the control."""
    title, *rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    if skip is not None:
        if skip not in rest:
            sys.exit(f"error: benches/{bench}.sp has no line '{skip}'")
        start = rest.index(skip)
        end = next((index for index in range(start, len(rest)) if rest[index].strip().lower() == ".endc"), None)
        if end is None:
            sys.exit(f"error: benches/{bench}.sp has no .endc after '{skip}'")
        rest = rest[:start] + rest[end:]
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


def printed(log, folder, bench, figure):
    found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        sys.exit(f"error: the {bench} deck printed {len(found)} values of {figure}, in {folder}")
    return spice_number(found[0], f"{folder}/deck.log, {figure}")


def block_figure(folder, bench, figure):
    """One figure of the offset or noise bench, run at this corner and sample."""
    log, seconds = simulate(Path(folder), block_deck(bench))
    return printed(log, folder, bench, figure), seconds


# GATES AND ARRAY

def parse_gate_table(text, where="gate_resistance.txt"):
    """Rows (vin, [r7 .. r0]) of the switches deck's table, whose first line names its columns.
    Lines that start with '#' are comments."""
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{where} is empty")
    names = [name.lower() for name in lines[0][1]]
    columns = ["level", *(f"r{bit}" for bit in range(7, -1, -1))]
    for name in columns:
        if names.count(name) != 1:
            raise ValueError(f"{where}: the header '{' '.join(lines[0][1])}' names {name} {names.count(name)} times")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ValueError(f"{where} line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{where} line {number}: '{' '.join(words)}' is not all numbers") from None
        level, *ohms = (values[names.index(name)] for name in columns)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{where} line {number}: '{' '.join(words)}' holds a value that is not finite")
        if not all(0 < value < 1e12 for value in ohms):
            raise ValueError(f"{where} line {number}: a gate resistance is not between 0 and 1e12 Ohm")
        if rows and not level > rows[-1][0]:
            raise ValueError(f"{where} line {number}: vin {level:g} V does not rise")
        rows.append((level, ohms))
    if len(rows) < 2:
        raise ValueError(f"{where} holds {len(rows)} rows, at least two are needed")
    return rows


def gate_table(folder):
    """The switches deck at this corner and sample: the gate table and the run's CPU seconds."""
    # The hold-leakage sweeps take about three quarters of the deck's time, and the model does not
    # use them, so they are left out.
    folder = Path(folder)
    _, seconds = simulate(folder, block_deck("switches", skip="* HOLD LEAKAGE"))
    try:
        return parse_gate_table((folder / "gate_resistance.txt").read_text(), folder / "gate_resistance.txt"), seconds
    except OSError as error:
        sys.exit(f"error: the switches deck wrote no table: {error}")


def capacitance_matrix(capacitors):
    """Units and wires between the model's nodes, summed as the model sums them."""
    index = {name: number for number, name in enumerate(MODEL_NODES)}
    matrix = [[0.0] * len(MODEL_NODES) for _ in MODEL_NODES]
    for node1, node2, farad, kind in capacitors:
        if kind in ("unit", "wire") and node1 != node2:
            matrix[index[node1]][index[node2]] += farad
            matrix[index[node2]][index[node1]] += farad
    return matrix


def attenuation(capacitors):
    """Top's move for a move of all main plates together, with top and sub floating as in the trials."""
    matrix = capacitance_matrix(capacitors)
    top, sub = MODEL_NODES.index("top"), MODEL_NODES.index("sub")
    main = [MODEL_NODES.index(bit) for bit in MAIN]
    top_total, sub_total, series = sum(matrix[top]), sum(matrix[sub]), matrix[top][sub]
    top_main = sum(matrix[top][plate] for plate in main)
    sub_main = sum(matrix[sub][plate] for plate in main)
    return (top_main * sub_total + series * sub_main) / (top_total * sub_total - series * series)


# SAMPLING EDGE
# Steps of vin for the sampled-error deck, in V. Each step up by one size is followed by a step
# down by the next, so that every step lies about mid-scale, and the sizes then run back with the
# signs turned. dnl converts ascending ramps, whose steps the smallest size covers.
TRACK_SIZES = (1.02, 0.90, 0.78, 0.66, 0.54, 0.42, 0.30, 0.18, 0.06)
SMALL_TRACK_SIZES = (0.06,)
TRACK_BOUND = 0.1  # V, the model's bound on a drop or a residue


def track_levels(sizes, low, high):
    """vin at each sampling edge of the deck, the first held from the start so that it is settled."""
    signs = [1 if index % 2 == 0 else -1 for index in range(len(sizes))]
    steps = [size * sign for size, sign in zip(sizes, signs)]
    level = round((low + high - sizes[0]) / 2, 6)
    levels = [level]
    for step in steps + [-step for step in reversed(steps)]:
        level = round(level + step, 6)
        levels.append(level)
    if not all(low - 1e-9 <= level <= high + 1e-9 for level in levels):
        raise ValueError(f"the track steps {sizes} leave {low:g} V to {high:g} V: {levels}")
    return levels


def track_rows(levels, samples, units):
    """Rows (step, drop, residue) in V by rising step, one a sampling edge of the deck: the step of
    vin since the edge before, the main plates' distance from the source ahead of 2 kOhm weighted
    by their units, and top - cref against its value at the first edge, which is settled and
    counts as a step of 0."""
    if len(samples) != len(levels):
        raise ValueError(f"the deck gave {len(samples)} sampling edges for {len(levels)} levels")

    def drop(edge):
        plates = sum(count * edge[f"b{7 - index}"] for index, count in enumerate(units)) / sum(units)
        return plates - edge["vin_ext"]

    first = samples[0]["at_edge"]
    settled = first["top"] - first["xpre.cref"]
    rows = [(0.0, drop(first), 0.0)]
    for previous, level, sample in zip(levels, levels[1:], samples[1:]):
        edge = sample["at_edge"]
        rows.append((level - previous, drop(edge), edge["top"] - edge["xpre.cref"] - settled))
    rows.sort()
    for lower, upper in zip(rows, rows[1:]):
        if not upper[0] - lower[0] > 1e-3:
            raise ValueError(f"two sampling edges follow a step of {upper[0]:g} V")
    for row in rows:
        if not all(math.isfinite(value) for value in row) or abs(row[1]) >= TRACK_BOUND or abs(row[2]) >= TRACK_BOUND:
            raise ValueError(f"the step of {row[0]:g} V leaves a drop of {row[1]:g} V and a residue of {row[2]:g} V")
    return rows


def track_table(folder, sizes=TRACK_SIZES):
    """The sampled-error deck at this corner and sample: the rows of track_rows, the drift of
    top - cref over the 500 ns before the first edge in V, and the run's CPU seconds."""
    # imported here, because the sampled-error bench takes its gate table from this module
    from benches.sampled_error import HIGH, LOW, UNITS, deck, readings

    vrefn = float(environment("VREFN"))
    lsb = (float(environment("VREFP")) - vrefn) / 1020
    levels = track_levels(sizes, LOW, HIGH)
    codes = [max(0, min(1023, math.floor((level - vrefn) / lsb))) for level in levels]
    log, seconds = simulate(Path(folder), deck(levels, codes, float(environment("VDD"))))
    samples, early = readings(log, len(levels))
    first = samples[0]["at_edge"]
    return track_rows(levels, samples, UNITS), first["top"] - first["xpre.cref"] - early, seconds


# PARAMETER FILE

def step_lines(rows):
    """The parameter file's lines of the track table."""
    note = ("   # one line a step of vin since the last sample: step, the main plates' distance from vin and "
            "top - cref against its settled value, in V 500 ns after the step, from the sampled-error deck")
    return [f"step {finite(step, 'step'):.4f} {finite(drop, 'drop'):.4e} {finite(residue, 'residue'):.4e}"
            + (note if not index else "") for index, (step, drop, residue) in enumerate(rows)]


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        sys.exit(f"error: $SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def write_parameters(path, comparator=True, draw_units=False, track_sizes=TRACK_SIZES):
    """Writes the model's parameter file from simulations at this corner and sample, and returns
    its figures. Without comparator, offset and noise are zero. draw_units takes the array's units
    from the kit's mismatch model with the run's seed even where the header leaves mismatch off.
    track_sizes are the step sizes of vin in the sampled-error deck."""
    try:
        return parameters(path, comparator, draw_units, track_sizes)
    except ValueError as error:
        sys.exit(f"error: {error}")


def parameters(path, comparator, draw_units, track_sizes):
    folder = Path(environment("DIR")) / "model_params"
    conditions = {"corner": environment("CORNER"), "vdd": environment("VDD"), "vrefp": environment("VREFP"),
                  "vrefn": environment("VREFN"), "temperature": environment("TEMP")}
    switch = 1 if draw_units else mismatch_switch()
    netlist = signoff_file("NETLIST").read_text().lower()
    missing = [cell for cell in BLOCK_CELLS if f".subckt {cell.lower()} " not in netlist]
    if missing:
        sys.exit(f"error: $SIGNOFF_NETLIST lacks {', '.join(missing)}, which the model's block runs need")

    # BLOCK RUNS
    # The longest decks start first.
    jobs = {"track": lambda: track_table(folder / "track", track_sizes),
            "switches": lambda: gate_table(folder / "switches"),
            "caps": lambda: measured_capacitances(folder / "caps", draw_units)}
    if comparator:
        jobs["offset"] = lambda: block_figure(folder / "offset", "offset", "offset_mv")
        jobs["noise"] = lambda: block_figure(folder / "noise", "noise", "noise_mv")
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: job(), jobs.values())))
    capacitors, caps_seconds = results["caps"]
    table, switches_seconds = results["switches"]
    steps, settling, track_seconds = results["track"]

    units = [farad for *_, farad, kind in capacitors if kind == "unit"]
    spread_pct = 100 * statistics.stdev(units) / statistics.mean(units)
    if switch and not MISMATCH_PCT[0] <= spread_pct <= MISMATCH_PCT[1]:
        sys.exit(f"error: the units spread by {spread_pct:.4f}% with MC_MM_SWITCH=1, outside "
                 f"{MISMATCH_PCT[0]}% to {MISMATCH_PCT[1]}%, so the kit's mismatch was not drawn per unit")
    if not switch and spread_pct > 1e-6:
        sys.exit(f"error: the units spread by {spread_pct:.4f}% without mismatch")

    figures = {"unit_count": len(units), "unit_sigma_pct": spread_pct, "attenuation": attenuation(capacitors),
               "track_rows": len(steps), "track_settling_mv": settling * 1e3,
               "drop_up_mv": steps[-1][1] * 1e3, "residue_up_mv": steps[-1][2] * 1e3,
               "drop_down_mv": steps[0][1] * 1e3, "residue_down_mv": steps[0][2] * 1e3,
               "gate_b7_max_ohm": max(row[1][0] for row in table), "gate_b0_max_ohm": max(row[1][7] for row in table),
               "caps_cpu_s": caps_seconds, "switches_cpu_s": switches_seconds, "track_cpu_s": track_seconds}
    offset = noise = 0.0
    if comparator:
        (offset_mv, offset_seconds), (noise_mv, noise_seconds) = results["offset"], results["noise"]
        offset, noise = offset_mv * 1e-3, noise_mv * 1e-3
        figures.update(offset_mv=offset_mv, noise_mv=noise_mv, offset_cpu_s=offset_seconds, noise_cpu_s=noise_seconds)

    lines = ["# luzdriftsar model parameters, written by model/model_params.py"]
    if switch:
        seeds = re.findall(r"(?im)^\s*\.option\b.*\bseed\s*=\s*(\d+)", signoff_file("HEADER").read_text())
        lines.append(f"# mismatch sample of seed {os.environ.get('SIGNOFF_SEED') or (seeds or ['unknown'])[-1]}")
    for key, value in conditions.items():
        lines.append(f"{key} {value}" if key == "corner" else f"{key} {finite(value, key):g}")
    if comparator:
        lines.append(f"offset {finite(offset, 'offset'):.4e}"
                     "   # V at the top plate; a positive offset makes decision high up to that top-plate step")
        lines.append(f"noise {finite(noise, 'noise'):.4e}    # V rms at the top plate, per decision")
    else:
        lines += ["offset 0   # comparator left ideal in this run", "noise 0"]
    lines += step_lines(steps)
    for index, (level, ohms) in enumerate(table):
        note = "   # one line a vin level: gate resistance of b7 to b0 in ohms, from the switches deck" if not index else ""
        lines.append(f"gate {finite(level, 'gate vin'):.4f} " + " ".join(f"{finite(one, 'gate'):.6g}" for one in ohms) + note)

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
    parser.add_argument("--draw-units", action="store_true", help="the array's units from the kit's mismatch model")
    arguments = parser.parse_args()
    figures = write_parameters(arguments.output, comparator=not arguments.no_comparator, draw_units=arguments.draw_units)
    print_figures(figures)


def print_figures(figures):
    """The parameter run's figures, as 'name = value' lines."""
    print(f"unit_count = {figures['unit_count']}")
    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    print(f"attenuation = {figures['attenuation']:.6f}")
    print(f"track_rows = {figures['track_rows']}")
    for name in ("offset_mv", "noise_mv", "drop_up_mv", "residue_up_mv", "drop_down_mv", "residue_down_mv",
                 "track_settling_mv", "gate_b7_max_ohm", "gate_b0_max_ohm"):
        if name in figures:
            print(f"{name} = {figures[name]:.5g}")
    for name in ("caps_cpu_s", "switches_cpu_s", "track_cpu_s", "offset_cpu_s", "noise_cpu_s"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    main()
