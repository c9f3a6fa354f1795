import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, signoff_file, simulate  # noqa: E402
from model.model_params import gate_table  # noqa: E402

PERIOD = 125e-9
FIRST_EDGE = 4.0e-6  # after 3.8 us of track from the reset release, the settled reference
RESET_RELEASE = 0.2e-6
UNITS = [128, 64, 32, 16, 8, 4, 2, 1]
UNIT_F = 20e-15
LOW, HIGH = 0.39, 1.41
NODES = ["top", "xpre.cref", "vin", "vin_ext", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
LAST_DECISION = 11 * PERIOD - 2e-9  # after the az edge, just before the edge that takes bit 0
DRIFT_FROM = 1.5 * PERIOD  # after the az edge, once the plates have moved to the held code
FIRST_TRIAL = 0b10_0000_0000  # held through a drift edge, top furthest from cref


def worst_level(rows):
    """The level at which a plate's gate resistance times its units peaks, over (vin, [r7 .. r0])
    rows of the switches deck's table, and that time constant in ns."""
    level, tau = max(((vin, max(ohms * units * UNIT_F for ohms, units in zip(resistances, UNITS)))
                      for vin, resistances in rows), key=lambda row: row[1])
    return level, tau * 1e9


def pwl(name, points):
    text, line = [], f"{name} pwl("
    for time, value in points:
        point = f"{time * 1e9:.4f}n {value:.6g} "
        if len(line) + len(point) > 100:
            text.append(line.rstrip())
            line = "+ "
        line += point
    return "\n".join(text + [line.rstrip() + ")"])


def trial_steps(code, edge, held=False):
    """(time, bit, level) of the trial lines from one az edge to the rise of track. The MSB trial
    is loaded with the az edge, and each later bit is tried one cycle after the one before and
    takes its decision (the bit of code) at the end of its cycle, as the logic does. A held edge
    puts the whole code on at the az edge instead, so that the plates move once."""
    steps = []
    for bit in range(9, 1, -1):
        value = code >> bit & 1
        if held:
            steps.append((edge, bit, value))
        else:
            tried = edge + (10 - bit) * PERIOD if bit < 9 else edge
            steps += [(tried, bit, 1), (edge + (11 - bit) * PERIOD, bit, value)]
        steps.append((edge + 11 * PERIOD, bit, 0))
    return steps


def deck(levels, codes, vdd, held=(), early=()):
    """The comparator and DAC under the converter's sequence around each sampling edge: track and
    az and preset rise at cycle 14 of the conversion before, vin steps as done rises at cycle 15
    (or a cycle earlier, at cycle 14.25, at the edges listed in early), preset falls at cycle 1, az
    falls at cycle 3 and track half a cycle later. Before the first edge the logic idles with
    preset high. The main plates then run the trials towards the code of the level, or hold the
    first trial's code to the end at the edges listed in held, so that top stays furthest from
    cref while the floating nodes drift."""
    edges = [FIRST_EDGE + index * 16 * PERIOD for index in range(len(levels))]
    az, track, vin = [(0, vdd)], [(0, vdd)], [(0, levels[0])]
    preset = [(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 0.1e-9, vdd)]
    trials = {bit: [(0, 0)] for bit in range(9, 1, -1)}
    for index, edge in enumerate(edges):
        if index:
            preset += [(edge - 5 * PERIOD, 0), (edge - 5 * PERIOD + 0.1e-9, vdd)]
        preset += [(edge - 2 * PERIOD, vdd), (edge - 2 * PERIOD + 0.1e-9, 0)]
        az += [(edge, vdd), (edge + 0.1e-9, 0), (edge + 11 * PERIOD, 0), (edge + 11 * PERIOD + 0.1e-9, vdd)]
        track += [(edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + 0.1e-9, 0), (edge + 11 * PERIOD, 0),
                  (edge + 11 * PERIOD + 0.1e-9, vdd)]
        held_code = FIRST_TRIAL if index in held else codes[index]
        for time, bit, value in trial_steps(held_code, edge, index in held):
            last = trials[bit][-1][1]
            trials[bit] += [(time, last), (time + 0.1e-9, vdd * value)]
        if index + 1 < len(levels):
            change = edge + (11.25 if index + 1 in early else 12) * PERIOD
            vin += [(change, levels[index]), (change + 5e-9, levels[index + 1])]
    stop = edges[-1] + 11 * PERIOD

    trial_lines = "\n".join(pwl(f"vtrial{bit} trial{bit}_src 0", points) for bit, points in trials.items())
    trial_buffers = "\n".join(f"XBT{bit} trial{bit}_src vss vss vdd vdd trial{bit} sky130_fd_sc_hd__buf_2"
                              for bit in trials)
    plates = " ".join(f"v(b{bit})" for bit in range(7, -1, -1))
    return f"""sampled error at the sampling edge
.include {signoff_file("HEADER")}
.include {signoff_file("NETLIST")}
.include {ROOT}/benches/comparator_fixture.inc

* CONTROLS
vrst rst_src 0 pwl(0 {{vdd}} {RESET_RELEASE * 1e6:.4f}u {{vdd}} {RESET_RELEASE * 1e6 + 1e-4:.4f}u 0)
{pwl("vaz az_src 0", az)}
{pwl("vtrack track_src 0", track)}
{pwl("vpreset preset_src 0", preset)}
vsub sub_src 0 0
vlatch latch_src 0 0
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBT track_src vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XBS sub_src vss vss vdd vdd trial_sub sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
{trial_lines}
{trial_buffers}

* DAC
{pwl("vinput vin_ext 0", vin)}
rinput vin_ext vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial_sub trial_sub
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

.option klu
.tran 1n {stop * 1e6:.4f}u 0 5n
.save v(top) v(xpre.cref) v(vin) v(vin_ext) v(sub) v(vrefp) v(vrefn) v(xpre.vcm) v(ibias) {plates}

.control
run
let edges = vector({len(edges)}) * {16 * PERIOD} + {FIRST_EDGE}
let index = 0
while index < length(edges)
  let when = edges[index]
  let plates_low = when + 120n
  let plates_code = when + {LAST_DECISION}
  echo "edge $&index"
  foreach node top xpre.cref vin vin_ext b7 b6 b5 b4 b3 b2 b1 b0
    meas tran value find v($node) at=$&when
    echo "at_edge $node $&value"
    meas tran value find v($node) at=$&plates_low
    echo "plates_low $node $&value"
    meas tran value find v($node) at=$&plates_code
    echo "plates_code $node $&value"
  end
  foreach node vrefp vrefn xpre.vcm ibias
    meas tran value find v($node) at=$&when
    echo "trace $node $&value"
  end
  meas tran value min v(top) from=$&when to=$&plates_code
  echo "window top_min $&value"
  meas tran value max v(top) from=$&when to=$&plates_code
  echo "window top_max $&value"
  let drift_from = when + {DRIFT_FROM}
  meas tran top_from find v(top) at=$&drift_from
  meas tran cref_from find v(xpre.cref) at=$&drift_from
  meas tran top_to find v(top) at=$&plates_code
  meas tran cref_to find v(xpre.cref) at=$&plates_code
  let value = (top_to - cref_to) - (top_from - cref_from)
  echo "window top_cref_drift $&value"
  meas tran sub_from find v(sub) at=$&drift_from
  meas tran sub_to find v(sub) at=$&plates_code
  let value = sub_to - sub_from
  echo "window sub_drift $&value"
  let index = index + 1
end
let early = {FIRST_EDGE - PERIOD}
meas tran early_top find v(top) at=$&early
meas tran early_cref find v(xpre.cref) at=$&early
let early_difference = early_top - early_cref
echo "settling top_cref $&early_difference"
.endc
.end
"""


def readings(log, count):
    """Node voltages a sampling edge, from the deck's echo lines."""
    values = [{"at_edge": {}, "plates_low": {}, "plates_code": {}} for _ in range(count)]
    index, early = None, None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "edge":
            index = int(words[1])
        elif len(words) == 3 and words[0] in values[0] and index is not None:
            values[index][words[0]][words[1]] = float(words[2])
        elif len(words) == 3 and words[:2] == ["settling", "top_cref"]:
            early = float(words[2])
    for index, sample in enumerate(values):
        for instant, found in sample.items():
            if sorted(found) != sorted(NODES):
                sys.exit(f"error: the deck printed {sorted(found)} at {instant} of edge {index}, not every node")
    if early is None:
        sys.exit("error: the deck printed no early top - cref")
    return values, early


WINDOW = ["top_min", "top_max", "top_cref_drift", "sub_drift"]


def windows(log, count):
    """Figures over each edge's hold, from the az edge to the last decision: top's lowest and
    highest level, and the drift of top - cref and of sub once the plates have moved."""
    values = [{} for _ in range(count)]
    index = None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "edge":
            index = int(words[1])
        elif len(words) == 3 and words[0] == "window" and index is not None:
            values[index][words[1]] = float(words[2])
    for index, found in enumerate(values):
        if sorted(found) != sorted(WINDOW):
            sys.exit(f"error: the deck printed {sorted(found)} over the hold of edge {index}, not {WINDOW}")
    return values


def weighted(sample):
    """The main plates' mean voltage, each plate weighted by its units of the 255 that sample vin."""
    return sum(units * sample[f"b{7 - index}"] for index, units in enumerate(UNITS)) / sum(UNITS)


def sequence(vrefn, lsb, worst_v):
    """Levels, each with the kind of its hold. Both full-scale steps, a step into each end from
    mid-scale and into mid-scale from each end, and a step from the far end into the level of the
    largest plate time constant. Two edges at the ends hold the first trial's code, for the drift
    of the floating nodes, and two take full-scale steps early, in cycle 14 of the conversion
    before, which the pin table allows."""
    middle = vrefn + 512.5 * lsb
    far = HIGH if worst_v < middle else LOW
    return [(LOW, "trials"), (HIGH, "trials"), (LOW, "trials"), (middle, "trials"), (HIGH, "trials"),
            (middle, "trials"), (LOW, "trials"), (LOW, "held"), (HIGH, "held"), (LOW, "early"),
            (HIGH, "early"), (far, "trials"), (worst_v, "trials"), (worst_v, "trials")]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / 1020

    # LEVELS
    worst_v, tau_ns = worst_level(gate_table(folder / "switches")[0])
    plan = sequence(vrefn, lsb, worst_v)
    levels = [level for level, _ in plan]
    held = [index for index, (_, kind) in enumerate(plan) if kind == "held"]
    early_steps = [index for index, (_, kind) in enumerate(plan) if kind == "early"]
    codes = [int(np.clip(np.floor((level - vrefn) / lsb), 0, 1023)) for level in levels]

    log, seconds = simulate(folder / "transient", deck(levels, codes, vdd, held, early_steps))
    samples, early = readings(log, len(levels))
    holds = windows(log, len(levels))

    # ATTENUATION
    # top's move over the plates' weighted move between two plate settings of one hold
    attenuations = []
    for sample in samples:
        moved = weighted(sample["plates_code"]) - weighted(sample["plates_low"])
        if abs(moved) > 0.05:
            attenuations.append((sample["plates_code"]["top"] - sample["plates_low"]["top"]) / moved)
    if not attenuations or not all(0.8 < one < 1.0 for one in attenuations):
        sys.exit(f"error: the array's attenuation reads {attenuations}, outside 0.8 to 1")
    attenuation = float(np.mean(attenuations))

    # PARTS OF THE SAMPLED ERROR
    # Input-referred: the plates' weighted distance from vin_ext, and top - cref against its
    # settled value at the first edge, over the attenuation.
    settled = samples[0]["at_edge"]["top"] - samples[0]["at_edge"]["xpre.cref"]
    names = ["error_lsb", "plates_lsb", "array_input_lsb", "top_cref_lsb", "top_cref_mv", "full_scale_error_lsb"]
    worst = dict.fromkeys(names, 0.0)
    previous = None
    for (level, kind), sample, hold in zip(plan, samples, holds):
        edge = sample["at_edge"]
        plates = (weighted(edge) - edge["vin_ext"]) / lsb
        array_input = (edge["vin"] - edge["vin_ext"]) / lsb
        residue = edge["top"] - edge["xpre.cref"] - settled
        top_cref = -residue / attenuation / lsb
        error = plates + top_cref
        step = "settled" if previous is None else f"from {previous:.4f} V"
        print(f"level {level:.4f} V {step}, {kind}: error {error:+.4f} LSB, plates {plates:+.4f} LSB "
              f"(vin at the array {array_input:+.4f} LSB), top - cref {top_cref:+.4f} LSB ({residue * 1e3:+.4f} mV), "
              f"top {hold['top_min']:.4f} V to {hold['top_max']:.4f} V")
        full_scale = previous is not None and abs(level - previous) > 0.9 * (HIGH - LOW)
        for name, value in (("error_lsb", error), ("plates_lsb", plates), ("array_input_lsb", array_input),
                            ("top_cref_lsb", top_cref), ("top_cref_mv", residue * 1e3),
                            ("full_scale_error_lsb", error if full_scale else 0.0)):
            worst[name] = max(worst[name], abs(value))
        previous = level

    # FLOATING NODES
    # top - cref and sub float from the sampling edge to the last decision. Their drift with the
    # first trial's code held, top half the range from cref, is taken from a cycle after the edge,
    # once the plates have moved, and scaled to the whole hold. sub reaches the input through the
    # terminating unit, one of the 255 main units' worth.
    scale = LAST_DECISION / (LAST_DECISION - DRIFT_FROM)
    top_cref_drift = max(abs(holds[index]["top_cref_drift"]) for index in held) * scale / attenuation / lsb
    sub_drift = max(abs(holds[index]["sub_drift"]) for index in held) * scale / sum(UNITS) / lsb
    for index in held:
        print(f"first trial held at {levels[index]:.4f} V: top - cref drifts "
              f"{holds[index]['top_cref_drift'] * 1e6:+.3f} uV, sub {holds[index]['sub_drift'] * 1e6:+.3f} uV")
    trials = [hold for hold, (_, kind) in zip(holds, plan) if kind != "held"]

    print(f"worst_level_v = {worst_v:.4f}")
    print(f"plate_tau_max_ns = {tau_ns:.4f}")
    print(f"attenuation = {attenuation:.5f}")
    # top - cref a cycle before the first edge, 125 ns after the preset let go, against its value at the edge
    print(f"settling_lsb = {abs(settled - early) / attenuation / lsb:.4f}")
    print(f"transient_cpu_s = {seconds:.1f}")
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    print(f"top_min_v = {min(hold['top_min'] for hold in trials):.4f}")
    print(f"top_max_v = {max(hold['top_max'] for hold in trials):.4f}")
    print(f"top_cref_drift_lsb = {top_cref_drift:.5f}")
    print(f"sub_drift_lsb = {sub_drift:.5f}")
    print(f"drift_lsb = {max(top_cref_drift, sub_drift):.5f}")


if __name__ == "__main__":
    main()
