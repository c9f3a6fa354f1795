#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.db as db

# LAYERS
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = 5  # datatype of a net label on a metal

# PLACEMENT
# Upper half of the core, one string a row, one character a unit: 7 to 0 for b7 to b0, A B C for
# s1 s0 st. The lower half is the upper half turned by 180 degrees about the centre, so every bit
# is common-centroid, except that the single b0 unit turns into the terminating unit T. A row
# holds at most five bits, one bit line each under it.
UPPER = [
    "7675767576757675",
    "7576757675767576",
    "7675767576757675",
    "7576757675767576",
    "7674767476747674",
    "7476747614767476",
    "7673727376737263",
    "0767767767767767",
    "ABACABACABACABAC",
    "ACABACABACABACAB",
]
NETS = {"7": "b7", "6": "b6", "5": "b5", "4": "b4", "3": "b3", "2": "b2", "1": "b1", "0": "b0",
        "A": "s1", "B": "s0", "C": "st"}
BUSES = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "s1", "s0", "st"]
SUB_ROWS = "ABC"

# GEOMETRY (um, from a unit's centre where it applies)
CAP = 3.0  # cap_mim_m3_1 w = l = 3
PLATE = 0.14  # met3 around capm
WING = 0.5  # more met3 along the straps, so that a strap crosses little bare field
PITCH_X = 5.0
SPINE_GAP = 3.0  # bare field between the top spine and the first column
GAP_Y = 1.6  # capm to capm between rows
SUB_GAP = 6.2  # room for the vss shield between the top and sub straps
STRAP_Y = 1.1  # met4 strap and its via3 row in the upper part of the capm
STRAP = 0.3  # half width of a strap
VIA3_X = [-1.125, -0.675, -0.225, 0.225, 0.675, 1.125]
STRAP_END = 1.29  # strap end covering the last via3
TRACK_Y = [0.25, -0.17, -0.59, -1.01, -1.43]  # bit lines under the plates, clear of the strap
TRACK = 0.14  # half width of a bit line
VIA2_X = 1.82  # on the right wing, 0.22 clear of the capm
OUTSIDE_VIA = CAP / 2 + 0.16  # inner edge of a via3 that lands on met3 beside a capm
RING_OUT = 2.0  # ring met3 beyond the dummies' centres
BUS_PITCH = 0.8


def core_map():
    lower = ["".join("T" if unit == "0" else unit for unit in reversed(row)) for row in reversed(UPPER)]
    return UPPER + lower


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def draw(top_name="dac_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top_name)
    layer = {spec: layout.layer(*spec) for spec in (MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM)}
    label = {spec: layout.layer(spec[0], LABEL) for spec in (MET1, MET3, MET4)}

    core = core_map()
    rows, columns = len(core) + 2, len(core[0]) + 2

    def in_sub(row):
        return 0 < row < rows - 1 and any(unit in SUB_ROWS for unit in core[row - 1])

    # GRID
    # row 0, the last row and the outer columns are the dummy ring
    xs = [column * PITCH_X + (SPINE_GAP + 0.6 if column else 0.0) for column in range(columns)]
    ys = [0.0]
    for row in range(1, rows):
        boundary = in_sub(row) != in_sub(row - 1) and 1 < row < rows - 1
        ys.append(ys[-1] - CAP - (SUB_GAP if boundary else GAP_Y))
    unit_at = {}
    for row in range(rows):
        for column in range(columns):
            ring = row in (0, rows - 1) or column in (0, columns - 1)
            unit_at[row, column] = "D" if ring else core[row - 1][column - 1]
    wing = CAP / 2 + PLATE + WING

    # UNITS
    for (row, column), unit in unit_at.items():
        x, y = xs[column], ys[row]
        box(cell, layer[CAPM], x - CAP / 2, y - CAP / 2, x + CAP / 2, y + CAP / 2)
        if unit != "D":
            box(cell, layer[MET3], x - wing, y - CAP / 2 - PLATE, x + wing, y + CAP / 2 + PLATE)
        for dx in VIA3_X:
            square(cell, layer[VIA3], x + dx, y + STRAP_Y, 0.1)

    # DUMMY RING
    # one met3 frame under the dummies, and each dummy's top plate tied down to it on the outer side
    left, right, top_y, bottom_y = xs[0], xs[-1], ys[0], ys[-1]
    inner = CAP / 2 + PLATE
    box(cell, layer[MET3], left - RING_OUT, top_y + RING_OUT, right + RING_OUT, top_y - inner)
    box(cell, layer[MET3], left - RING_OUT, bottom_y - RING_OUT, right + RING_OUT, bottom_y + inner)
    box(cell, layer[MET3], left - RING_OUT, top_y, left + inner, bottom_y)
    box(cell, layer[MET3], right - inner, top_y, right + RING_OUT, bottom_y)
    for (row, column), unit in unit_at.items():
        if unit != "D":
            continue
        x, y = xs[column], ys[row] + STRAP_Y
        side = -1 if column == 0 else 1
        via = x + side * (OUTSIDE_VIA + 0.1)
        square(cell, layer[VIA3], via, y, 0.1)
        box(cell, layer[MET4], x - side * STRAP_END, y - STRAP, via + side * 0.165, y + STRAP)
    cell.shapes(label[MET3]).insert(db.DText("vss", left - RING_OUT + 0.5, top_y))

    # BIT LINES
    # Met2 under the plates of each row, where the plates shield them from the top straps, out to
    # the met1 buses at the right. Each unit drops a via2 from its right wing onto its own line.
    bus_x = {net: right + RING_OUT + 1.0 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    for row in range(1, rows - 1):
        lines = {}
        for column in range(1, columns - 1):
            unit = unit_at[row, column]
            if unit in NETS:
                lines.setdefault(NETS[unit], []).append(xs[column] + VIA2_X)
        for slot, net in enumerate(sorted(lines, key=BUSES.index)):
            y = ys[row] + TRACK_Y[slot]
            box(cell, layer[MET2], min(lines[net]) - 0.2, y - TRACK, bus_x[net] + 0.2, y + TRACK)
            for x in lines[net]:
                square(cell, layer[VIA2], x, y, 0.1)
            square(cell, layer[VIA1], bus_x[net], y, 0.075)
    port_y = bottom_y - RING_OUT - 1.0
    for net, x in bus_x.items():
        box(cell, layer[MET1], x - 0.2, top_y, x + 0.2, port_y)
        cell.shapes(label[MET1]).insert(db.DText(net, x, port_y + 0.2))

    # TOP PLATE
    # Met4 straps along the main rows, joined by a spine in the gap inside the left ring column. The
    # spine keeps SPINE_GAP from the plates of the first column, which would otherwise carry more
    # coupling to top than the other units.
    spine = (xs[1] - wing - SPINE_GAP - 0.6, xs[1] - wing - SPINE_GAP)
    main_rows = [row for row in range(1, rows - 1) if not in_sub(row)]
    term_row = next(row for (row, column), unit in unit_at.items() if unit == "T")
    for row in main_rows:
        y = ys[row] + STRAP_Y
        end = xs[-2] - wing - 0.4 if row == term_row else xs[-2] + wing
        box(cell, layer[MET4], spine[0], y - STRAP, end, y + STRAP)
    box(cell, layer[MET4], spine[0], ys[main_rows[0]] + STRAP_Y + STRAP, spine[1], ys[main_rows[-1]] + STRAP_Y - STRAP)
    cell.shapes(label[MET4]).insert(db.DText("top", sum(spine) / 2, ys[main_rows[0]] + STRAP_Y))

    # TERMINATING UNIT
    # The unit is strapped as any other, so that the strap's coupling to its met3 plate adds to it
    # as to a main unit. The plate reaches the row's top strap through a via3 below the strap.
    x, y = xs[-2], ys[term_row]
    via_x, via_y = x - wing + 0.2, y - 1.2
    square(cell, layer[VIA3], via_x, via_y, 0.1)
    box(cell, layer[MET4], x - wing - 0.7, via_y - 0.165, via_x + 0.165, via_y + 0.165)
    box(cell, layer[MET4], x - wing - 0.7, via_y - 0.165, x - wing - 0.4, y + STRAP_Y + STRAP)

    # SUB
    # straps along the sub-DAC rows and the terminating unit, joined in the gap inside the right
    # ring column, and out through the ring between the last two sub-DAC rows
    sub_rows = [row for row in range(1, rows - 1) if in_sub(row)]
    join = (xs[-2] + 2.4, xs[-2] + 3.0)
    for row in sub_rows:
        y = ys[row] + STRAP_Y
        box(cell, layer[MET4], xs[1] - STRAP_END, y - STRAP, join[1], y + STRAP)
    box(cell, layer[MET4], xs[-2] - wing, ys[term_row] + STRAP_Y - STRAP, join[1], ys[term_row] + STRAP_Y + STRAP)
    box(cell, layer[MET4], join[0], ys[sub_rows[0]] + STRAP_Y + STRAP, join[1], ys[term_row] + STRAP_Y - STRAP)
    exit_y = (ys[sub_rows[-1]] + ys[sub_rows[-2]]) / 2
    exit_x = max(bus_x.values()) + 1.0
    box(cell, layer[MET4], join[0], exit_y - STRAP, exit_x, exit_y + STRAP)
    cell.shapes(label[MET4]).insert(db.DText("sub", exit_x - 0.3, exit_y))

    # SHIELD
    # A vss strap midway between the top and sub straps at both edges of the sub-DAC rows, so that
    # their coupling does not depend on how far the extraction reaches. Each strap stops short of
    # the sub join and reaches the ring through met3 under it.
    for above, below in ((sub_rows[0] - 1, sub_rows[0]), (sub_rows[-1], sub_rows[-1] + 1)):
        y = (ys[above] + ys[below]) / 2 + STRAP_Y
        end = join[0] - 0.4
        box(cell, layer[MET4], spine[1] + 0.4, y - STRAP, end, y + STRAP)
        square(cell, layer[VIA3], end - 0.165, y, 0.1)
        box(cell, layer[MET3], end - 0.33, y - STRAP, right, y + STRAP)

    return layout


def picture(layout, target):
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 800, 800)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args()
    drawn = draw()
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    drawn.write(str(arguments.gds))
    if arguments.png:
        picture(drawn, arguments.png)
