#!/usr/bin/env python3
"""Writes a parameter file of the converter model for an ideal array: equal units, no wiring, no
comparator offset or noise, one gate resistance for every plate and level, and a track phase that
leaves neither drop nor residue at the sampling edge. The logic's testbench and the model's tests
start from it."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))

from make_dac_array import MAIN, SUB  # noqa: E402

UNIT = 2e-15 * 3.15 * 3.15  # cap_mim_m3_1 w = l = 3 at the typical corner, 2 fF/um2 over 3.15 um sides


def ideal_lines(unit=UNIT, scale=None, vrefp=1.4, vrefn=0.4, vdd=1.8, gate_ohms=250.0, steps=None):
    """Lines of the file. scale maps (bit, index) to a factor on that one unit. gate_ohms is one
    resistance for every main plate, or one for each of b7 to b0. steps are rows (step, drop,
    residue) in V, by default none of either from -vdd to vdd."""
    scale = scale or {}
    yield "# ideal array, written by model/ideal_parameters.py"
    yield "corner ideal"
    yield f"vdd {vdd}"
    yield f"vrefp {vrefp}"
    yield f"vrefn {vrefn}"
    yield "offset 0"
    yield "noise 0"
    ohms = [gate_ohms] * len(MAIN) if isinstance(gate_ohms, (int, float)) else list(gate_ohms)
    for level in (0.0, vdd):
        yield f"gate {level:g} " + " ".join(f"{one:.6g}" for one in ohms)
    for step, drop, residue in steps or [(-vdd, 0.0, 0.0), (vdd, 0.0, 0.0)]:
        yield f"step {step:g} {drop:.6g} {residue:.6g}"
    for plate, weights in (("top", MAIN), ("sub", SUB)):
        for bit, count in weights.items():
            for index in range(count):
                yield f"unit {plate} {bit} {unit * scale.get((bit, index), 1.0):.6e}"
    yield f"unit sub top {unit:.6e}"


def write(path, **options):
    Path(path).write_text("\n".join(ideal_lines(**options)) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    write(parser.parse_args().file)
