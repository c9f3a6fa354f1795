#!/usr/bin/env python3
"""Prints the macro's estimated area for the datasheet, from the drawn array, the routed logic and
the device areas of the schematics."""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.dac_array import draw  # noqa: E402

# FACTORS
# Drawn area over device area, assumed: large MOS capacitors and headers tile densely, small
# devices spend most of their area on contacts, spacing and guard rings.
MOS_FACTOR = {"ref_decap": 1.3, "supply_decap": 1.3, "logic_header": 1.5}
SMALL_MOS_FACTOR = 6.0
WIRING = 1.2  # routing between blocks and the macro's ring


def device_areas(cell):
    """Gate area of the MOS devices and plate area of the MIM units in a schematic, in um2."""
    mos = mim = 0.0
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    for line in text.split("\n"):
        if line.startswith(("*", ".", "+")):
            continue
        width, length = re.search(r"\bw=([\d.]+)", line), re.search(r"\bl=([\d.]+)", line)
        sizes = re.search(r"\bwn=([\d.]+) wp=([\d.]+)", line)
        if sizes and not width:
            # a gate or switch pair of its own subcircuit, at the minimum length, counted twice for its inner devices
            mos += 2 * (float(sizes[1]) + float(sizes[2])) * 0.15
            continue
        if not (width and length):
            continue
        area = float(width[1]) * float(length[1])
        if "cap_mim" in line:
            mim += area
        elif "fet" in line:
            mos += area
    return mos, mim


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: doc/area_estimate.py FLOW_LOG_FOLDER (e.g. build/flow/logs/sky130hd/sar_ctrl/base)")
    layout = draw()
    box = layout.top_cell().dbbox()
    array = box.width() * box.height()
    units = 18 * 22  # the drawn grid, dummies included
    pitch = array / units

    floorplan = json.loads((Path(sys.argv[1]) / "2_1_floorplan.json").read_text())
    logic = floorplan["floorplan__design__die__area"]

    rows = [("dac_array (drawn)", array)]
    for cell in ("preamp", "ref_decap", "supply_decap", "logic_header", "bias", "latch", "dac_switches"):
        mos, mim = device_areas(cell)
        units_here = round(mim / 9.0)  # 3 um x 3 um units, such as the preamp's reference capacitor
        rows.append((cell, mos * MOS_FACTOR.get(cell, SMALL_MOS_FACTOR) + units_here * pitch))
    rows.append(("sar_ctrl (routed die)", logic))
    total = sum(area for _, area in rows) * WIRING

    print("| Block | Area (um2) |")
    print("|---|---|")
    for name, area in rows:
        print(f"| {name} | {area:,.0f} |")
    print(f"| routing and ring, {WIRING - 1:.0%} | {total - total / WIRING:,.0f} |")
    print(f"| macro, estimated | {total:,.0f} |")


if __name__ == "__main__":
    main()
