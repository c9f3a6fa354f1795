import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, signoff_file, simulate  # noqa: E402
from model.model_params import gate_table  # noqa: E402

PERIOD = 125e-9
FIRST_EDGE = 4.0e-6  # after 3.8 us of track from the reset release, the settled reference
UNITS = [128, 64, 32, 16, 8, 4, 2, 1]
UNIT_F = 20e-15
LOW, HIGH = 0.39, 1.41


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


def deck(levels, codes, vdd):
    """The comparator and DAC under the converter's sequence around each sampling edge: track and
    az rise at cycle 14 of the conversion before, vin steps as done rises at cycle 15, az falls at
    cycle 3 and track half a cycle later. In between, the main plates hold the code of the level
    last sampled, as after its last trial."""
    edges = [FIRST_EDGE + index * 16 * PERIOD for index in range(len(levels))]
    az, track, vin = [(0, vdd)], [(0, vdd)], [(0, levels[0])]
    trials = {bit: [(0, 0)] for bit in range(9, 1, -1)}
    for index, edge in enumerate(edges):
        az += [(edge, vdd), (edge + 0.1e-9, 0), (edge + 11 * PERIOD, 0), (edge + 11 * PERIOD + 0.1e-9, vdd)]
        track += [(edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + 0.1e-9, 0), (edge + 11 * PERIOD, 0),
                  (edge + 11 * PERIOD + 0.1e-9, vdd)]
        for bit in trials:
            high = vdd * (codes[index] >> bit & 1)
            trials[bit] += [(edge + PERIOD, 0), (edge + PERIOD + 0.1e-9, high), (edge + 11 * PERIOD, high),
                            (edge + 11 * PERIOD + 0.1e-9, 0)]
        if index + 1 < len(levels):
            change = edge + 12 * PERIOD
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
vrst rst_src 0 pwl(0 {{vdd}} 0.2u {{vdd}} 0.2001u 0)
{pwl("vaz az_src 0", az)}
{pwl("vtrack track_src 0", track)}
vsub sub_src 0 0
vlatch latch_src 0 0
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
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
XPRE vdd vss vrefn top outp outn az rst ibias preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

.option klu
.tran 1n {stop * 1e6:.4f}u 0 5n
.save v(top) v(xpre.cref) v(vin) v(vin_ext) {plates}

.control
run
let edges = vector({len(edges)}) * {16 * PERIOD} + {FIRST_EDGE}
let index = 0
while index < length(edges)
  let when = edges[index]
  let plates_low = when + 120n
  let plates_code = when + {11 * PERIOD - 2e-9}
  echo "edge $&index"
  foreach node top xpre.cref vin vin_ext b7 b6 b5 b4 b3 b2 b1 b0
    meas tran value find v($node) at=$&when
    echo "at_edge $node $&value"
    meas tran value find v($node) at=$&plates_low
    echo "plates_low $node $&value"
    meas tran value find v($node) at=$&plates_code
    echo "plates_code $node $&value"
  end
  let index = index + 1
end
let early = {FIRST_EDGE} - 500n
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
    nodes = ["top", "xpre.cref", "vin", "vin_ext"] + [f"b{bit}" for bit in range(7, -1, -1)]
    for index, sample in enumerate(values):
        for instant, found in sample.items():
            if sorted(found) != sorted(nodes):
                sys.exit(f"error: the deck printed {sorted(found)} at {instant} of edge {index}, not every node")
    if early is None:
        sys.exit("error: the deck printed no early top - cref")
    return values, early


def weighted(sample):
    """The main plates' mean voltage, each plate weighted by its units of the 255 that sample vin."""
    return sum(units * sample[f"b{7 - index}"] for index, units in enumerate(UNITS)) / sum(UNITS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / 1020

    # WORST PAIR
    # The largest plate time constant lies at worst_v; the step into it comes from the far end.
    worst_v, tau_ns = worst_level(gate_table(folder / "switches")[0])
    middle = vrefn + 512.5 * lsb
    far = HIGH if worst_v < middle else LOW
    levels = [LOW, middle, HIGH, middle, far, worst_v, worst_v]
    codes = [int(np.clip(np.floor((level - vrefn) / lsb), 0, 1023)) for level in levels]

    log, seconds = simulate(folder / "transient", deck(levels, codes, vdd))
    samples, early = readings(log, len(levels))

    # PARTS OF THE SAMPLED ERROR
    # Input-referred: the plates' weighted distance from vin_ext, and top - cref against its
    # settled value at the first edge, over the attenuation that the trials show.
    settled = samples[0]["at_edge"]["top"] - samples[0]["at_edge"]["xpre.cref"]
    attenuations = []
    for sample in samples:
        moved = weighted(sample["plates_code"]) - weighted(sample["plates_low"])
        if abs(moved) > 0.05:
            attenuations.append((sample["plates_code"]["top"] - sample["plates_low"]["top"]) / moved)
    if not attenuations or not all(0.8 < one < 1.0 for one in attenuations):
        sys.exit(f"error: the array's attenuation reads {attenuations}, outside 0.8 to 1")
    attenuation = float(np.mean(attenuations))

    worst = {"error_lsb": 0.0, "plates_lsb": 0.0, "array_input_lsb": 0.0, "top_cref_lsb": 0.0, "top_cref_mv": 0.0}
    previous = None
    for level, sample in zip(levels, samples):
        edge = sample["at_edge"]
        plates = (weighted(edge) - edge["vin_ext"]) / lsb
        array_input = (edge["vin"] - edge["vin_ext"]) / lsb
        residue = edge["top"] - edge["xpre.cref"] - settled
        top_cref = -residue / attenuation / lsb
        error = plates + top_cref
        step = "settled" if previous is None else f"from {previous:.4f} V"
        print(f"level {level:.4f} V {step}: error {error:+.4f} LSB, plates {plates:+.4f} LSB "
              f"(vin at the array {array_input:+.4f} LSB), top - cref {top_cref:+.4f} LSB ({residue * 1e3:+.4f} mV)")
        for name, value in (("error_lsb", error), ("plates_lsb", plates), ("array_input_lsb", array_input),
                            ("top_cref_lsb", top_cref), ("top_cref_mv", residue * 1e3)):
            worst[name] = max(worst[name], abs(value))
        previous = level

    print(f"worst_level_v = {worst_v:.4f}")
    print(f"plate_tau_max_ns = {tau_ns:.4f}")
    print(f"attenuation = {attenuation:.5f}")
    print(f"settling_lsb = {abs(settled - early) / attenuation / lsb:.4f}")
    print(f"transient_cpu_s = {seconds:.1f}")
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
