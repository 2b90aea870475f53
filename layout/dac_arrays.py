#!/usr/bin/env python3
"""Draw the mirror DAC arrays alktrim_dac_parray and alktrim_dac_narray into build/gds."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
UNITS = GDS / "units"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# PLACEMENT
# Top row first. R is the reference (2 units), A bit 0 (2), B bit 1 (4),
# C bit 2 (8), x a dummy. Each group is point-symmetric about the centre.
PLAN = [
    "xxxxxx",
    "xCBCCx",
    "xCRABx",
    "xBARCx",
    "xCCBCx",
    "xxxxxx",
]
NETS = {"R": "DREF", "A": "D0", "B": "D1", "C": "D2"}
TRACKS = ["G", "DREF", "D0", "D1", "D2"]  # bottom to top in each channel, and spines outward

ARRAYS = {
    "alktrim_dac_parray": {"device": "pmosHV", "w": "50u", "l": "0.8u", "rail": "VDD", "well": True},
    "alktrim_dac_narray": {"device": "nmosHV", "w": "28u", "l": "1.4u", "rail": "VSS", "well": False},
}
FINGERS = "2"

# TRACK GEOMETRY (um)
# Channel above each unit row: gate track, four drain tracks, then the next
# row's source rail. Every row has the same channel, so every unit sees the
# same metal around it.
COLUMN_GAP = 1.0
GATE_BAR = (0.10, 0.52)            # poly bar above the active, from its top edge
GATE_TRACK = (0.08, 0.54)          # Metal2
DRAIN_TRACK = 0.84                 # first drain track bottom
DRAIN_PITCH = 0.70
DRAIN_WIDTH = 0.40
RAIL_GAP = 0.30                    # source rail top below the active
RAIL_WIDTH = 2.0
CHANNEL = DRAIN_TRACK + 3 * DRAIN_PITCH + DRAIN_WIDTH + 0.40 + RAIL_WIDTH + RAIL_GAP
STUB = 0.36                        # Metal1 stubs and pads
SPINE_WIDTH = 0.40
SPINE_PITCH = 0.90
SPINE_OFFSET = 1.20                # first spine centre left of the array
RING_GAP = 1.0
RING_METAL = 2.0                   # top and bottom
SIDE_METAL = 4.0                   # left and right, which feed the row rails
SOURCE_EDGE = 0.60                 # source plate beyond the outer columns
TIE_WIDTH = 0.60
CONT_SIZE = 0.16
CONT_PITCH = 0.40
VIA_SIZE = 0.19
VIA_PITCH = 0.50

# SOURCE RAIL IR DROP, BY HAND
# Extraction is capacitance only, so the drop is worked out here from the
# kit's high-end sheet resistances (Metal1 135 mOhm/sq, Metal2 103 mOhm/sq,
# Via1 9 Ohm, Cont 17 Ohm) at 45 uA a unit, 16 active units, four in each of
# rows 1 to 4, so 180 uA a row. The supply is taken at the middle of the
# loaded rails on both ring sides.
# - Ring sides: Metal1 and Metal2 in parallel, 4 um wide, 14.6 mOhm/um, 90 uA
#   a row a side. Rows 1 and 4 see 180 uA over half a row pitch and 90 uA
#   over a whole one, (180 uA x 15.52 um + 90 uA x 31.04 um) x 14.6 mOhm/um
#   = 82 uV (P), and with the 20.04 um pitch 53 uV (N). Rows 2 and 3 see
#   half of that.
# - Row rail: 32 Via1 at each ring side (0.28 Ohm), 5.4 um of Metal2 alone
#   past the spines on the left (0.28 Ohm), then Metal1 and Metal2 in
#   parallel, 2 um wide (29 mOhm/um), fed from both ends. Solving the ladder
#   with the four units of a row as 45 uA taps gives 49 to 57 uV (P) and
#   54 to 64 uV (N) at the foot of the units.
# - Worst unit, rows 1 and 4: 82 + 57 = 0.14 mV (P), 53 + 64 = 0.12 mV (N),
#   under 0.2 mV. The spread between units is 0.05 mV (P) and
#   0.04 mV (N), 0.04 % of unit current at gm/ID 8.
# - The groups do not see the same mean drop. R and A sit in rows 2 and 3
#   and mostly in the middle columns, C has six of its eight units in rows
#   1 and 4 and six at the outer columns. Taking each unit's drop as the
#   ring drop of its row plus the ladder at its two source plates, the
#   group means are R and A 96 uV, B 114 uV, C 123 uV (P), and R and A
#   88 uV, B 98 uV, C 103 uV (N). C is 27 uV (P) and 15 uV (N) further from
#   the rail than R, which lowers its current against the reference by
#   0.02 % and 0.01 % at gm/ID 8.
# - Inside a unit, each 1.46 um source plate is shared by two columns and
#   carries up to 45 uA along the finger: 52 uV (P, 25 um) and 29 uV (N,
#   14 um) at the far end, plus 5 uV (P) and 10 uV (N) in the contacts.
#   Units beside a dummy column share their plate with a unit that carries
#   nothing and see half of it. The 26 uV (P) of difference moves a ratio by
#   0.02 %. It falls on C (six units at the outer columns) and B (two), so it
#   works against the rail difference above.


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, x0, y0, x1, y1):
    """Via1 on a regular grid inside a Metal1 and Metal2 overlap."""
    margin = 0.1 + VIA_SIZE / 2
    columns = max(1, int((x1 - x0 - 2 * margin) / VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin) / VIA_PITCH) + 1)
    xstart = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2
    ystart = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, VIA1, xstart + i * VIA_PITCH, ystart + j * VIA_PITCH, VIA_SIZE)


def make_unit(name, spec):
    """Run the kit's PCell in KLayout's Python, one device per process."""
    UNITS.mkdir(parents=True, exist_ok=True)
    path = UNITS / f"{name}_unit.gds"
    script = str(Path(__file__).resolve().parent / "pcell_unit.py")
    arguments = [spec["device"], f"{name}_unit", spec["w"], spec["l"], FINGERS, str(path)]
    python = os.environ.get("PYTHON_EXE")
    if python:
        command = [python, script] + arguments
    else:
        names = ("device", "name", "w", "l", "ng", "path")
        command = ["klayout", "-zz", "-r", script]
        for key, value in zip(names, arguments):
            command += ["-rd", f"{key}={value}"]
    subprocess.run(command, check=True)
    return gdstk.read_gds(str(path)).top_level()[0]


def unit_shapes(unit):
    """Active box, poly fingers and Metal1 strips of the PCell, left to right."""
    def boxes(layer):
        found = [polygon.bounding_box() for polygon in unit.polygons
                 if (polygon.layer, polygon.datatype) == layer]
        return sorted(found, key=lambda b: b[0][0])

    active = max(boxes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    fingers = boxes(GATPOLY)
    strips = boxes(METAL1)
    if len(fingers) != 2 or len(strips) != 3:
        raise SystemExit(f"dac_arrays: {unit.name} is not a two-finger unit")
    if active[0] != (0, 0):
        raise SystemExit(f"dac_arrays: {unit.name} active does not start at the origin")
    oxide = boxes(THICK_OXIDE)[0]
    return active[1], fingers, strips, oxide


def draw(name, spec):
    unit = make_unit(name, spec)
    (width, height), fingers, strips, oxide = unit_shapes(unit)
    drain_x = (strips[1][0][0] + strips[1][1][0]) / 2
    finger_x = [(f[0][0] + f[1][0]) / 2 for f in fingers]

    top = gdstk.Cell(name)
    pitch_x = width + COLUMN_GAP
    pitch_y = height + CHANNEL
    columns = len(PLAN[0])
    rows = len(PLAN)
    array_right = (columns - 1) * pitch_x + width
    spine_x = {net: -SPINE_OFFSET - i * SPINE_PITCH for i, net in enumerate(TRACKS)}

    inner_left = min(spine_x.values()) - SPINE_WIDTH / 2 - RING_GAP
    inner_right = array_right + RING_GAP
    inner_bottom = -RAIL_GAP - RAIL_WIDTH - RING_GAP
    inner_top = (rows - 1) * pitch_y + height + GATE_TRACK[1] + RING_GAP
    outer = (inner_left - SIDE_METAL, inner_bottom - RING_METAL,
             inner_right + SIDE_METAL, inner_top + RING_METAL)
    track_bottom = {}
    track_top = {}
    loaded_rails = []

    # UNITS
    for row_index, plan_row in enumerate(PLAN):
        row = rows - 1 - row_index
        y0 = row * pitch_y
        ytop = y0 + height
        active_row = any(group != "x" for group in plan_row)

        for column, group in enumerate(plan_row):
            x0 = column * pitch_x
            top.add(gdstk.Reference(unit, (x0, y0)))

            # gate bar and its contacts
            box(top, GATPOLY, x0 + fingers[0][0][0], ytop + GATE_BAR[0],
                x0 + fingers[1][1][0], ytop + GATE_BAR[1])
            pad_y = ytop + (GATE_BAR[0] + GATE_BAR[1]) / 2
            for fx in finger_x:
                square(top, CONT, x0 + fx, pad_y, CONT_SIZE)
                square(top, METAL1, x0 + fx, pad_y, STUB)

            dx = x0 + drain_x
            if group == "x":
                # dummy: drain to the rail, gate pads to the drain
                box(top, METAL1, dx - STUB / 2, y0 - RAIL_GAP - 0.1, dx + STUB / 2, y0 + 0.5)
                box(top, METAL1, dx - STUB / 2, ytop - 0.5, dx + STUB / 2, pad_y + STUB / 2)
                box(top, METAL1, x0 + finger_x[0] - STUB / 2, pad_y - STUB / 2,
                    x0 + finger_x[1] + STUB / 2, pad_y + STUB / 2)
                continue

            for fx in finger_x:
                square(top, VIA1, x0 + fx, pad_y, VIA_SIZE)
            slot = TRACKS.index(NETS[group]) - 1
            track_y = ytop + DRAIN_TRACK + slot * DRAIN_PITCH + DRAIN_WIDTH / 2
            box(top, METAL1, dx - STUB / 2, ytop - 0.5, dx + STUB / 2, track_y + DRAIN_WIDTH / 2)
            square(top, VIA1, dx, track_y, VIA_SIZE)

        # source plates, each shared by the facing strips of two columns and
        # run down into the row rail
        for column in range(columns + 1):
            if column == 0:
                left = -SOURCE_EDGE
            else:
                left = (column - 1) * pitch_x + strips[2][0][0]
            if column == columns:
                right = array_right + SOURCE_EDGE
            else:
                right = column * pitch_x + strips[0][1][0]
            box(top, METAL1, left, y0 - RAIL_GAP - 0.1, right, ytop)

        # one thick-oxide box a row, because the NMOS PCell's own boxes
        # leave gaps under the 0.86 um TGO space between columns
        box(top, THICK_OXIDE, oxide[0][0], y0 + oxide[0][1],
            array_right + oxide[1][0] - width, y0 + oxide[1][1])

        # row source rail, Metal1 under the units and Metal2 out to the ring
        rail = (y0 - RAIL_GAP - RAIL_WIDTH, y0 - RAIL_GAP)
        box(top, METAL1, -SOURCE_EDGE, rail[0], array_right + SOURCE_EDGE, rail[1])
        box(top, METAL2, outer[0], rail[0], outer[2], rail[1])
        via_array(top, -SOURCE_EDGE, rail[0], array_right + SOURCE_EDGE, rail[1])
        via_array(top, outer[0], rail[0], inner_left, rail[1])
        via_array(top, inner_right, rail[0], outer[2], rail[1])

        if not active_row:
            continue
        loaded_rails.append((rail[0] + rail[1]) / 2)

        # gate and drain tracks of the row
        for slot, net in enumerate(TRACKS):
            if slot == 0:
                low, high = ytop + GATE_TRACK[0], ytop + GATE_TRACK[1]
            else:
                low = ytop + DRAIN_TRACK + (slot - 1) * DRAIN_PITCH
                high = low + DRAIN_WIDTH
            start = spine_x[net] - SPINE_WIDTH / 2 - 0.05
            box(top, METAL2, start, low, array_right, high)
            square(top, VIA1, spine_x[net], (low + high) / 2, VIA_SIZE)
            track_bottom[net] = min(track_bottom.get(net, low), low)
            track_top[net] = max(track_top.get(net, high), high)

    # SPINES
    for net, x in spine_x.items():
        box(top, METAL1, x - SPINE_WIDTH / 2, track_bottom[net], x + SPINE_WIDTH / 2, track_top[net])
        middle = (track_bottom[net] + track_top[net]) / 2
        box(top, METAL1_PIN, x - SPINE_WIDTH / 2, middle - 0.5, x + SPINE_WIDTH / 2, middle + 0.5)
        top.add(gdstk.Label(net, (snap(x), snap(middle)), layer=METAL1_TEXT[0],
                            texttype=METAL1_TEXT[1]))

    # TIE RING
    # Metal1 all round, Metal2 on the two sides that take the row rails.
    box(top, METAL1, outer[0], outer[1], outer[2], inner_bottom)
    box(top, METAL1, outer[0], inner_top, outer[2], outer[3])
    for x0, x1 in ((outer[0], inner_left), (inner_right, outer[2])):
        box(top, METAL1, x0, outer[1], x1, outer[3])
        box(top, METAL2, x0, outer[1], x1, outer[3])

    left = outer[0] + SIDE_METAL / 2
    right = outer[2] - SIDE_METAL / 2
    bottom = outer[1] + RING_METAL / 2
    upper = outer[3] - RING_METAL / 2
    sides = {
        "left": (left, bottom, left, upper),
        "right": (right, bottom, right, upper),
        "bottom": (left, bottom, right, bottom),
        "top": (left, upper, right, upper),
    }
    for side in ("left", "right", "bottom", "top"):
        x0, y0, x1, y1 = sides[side]
        half = TIE_WIDTH / 2
        box(top, ACTIV, x0 - half, y0 - half, x1 + half, y1 + half)
        if not spec["well"]:
            box(top, PSD, x0 - half - 0.1, y0 - half - 0.1, x1 + half + 0.1, y1 + half + 0.1)
        count = int(max(x1 - x0, y1 - y0) / CONT_PITCH) + 1
        for i in range(count):
            t = i / (count - 1)
            square(top, CONT, x0 + t * (x1 - x0), y0 + t * (y1 - y0), CONT_SIZE)

    # The supply is taken at the middle of the loaded rails, on both sides.
    rail = spec["rail"]
    y = sum(loaded_rails) / len(loaded_rails)
    for x in (left, right):
        box(top, METAL1_PIN, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        top.add(gdstk.Label(rail, (snap(x), snap(y)), layer=METAL1_TEXT[0],
                            texttype=METAL1_TEXT[1]))

    # WELL
    if spec["well"]:
        box(top, NWELL, outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)

    library = gdstk.Library(name)
    library.add(top, unit)
    library.write_gds(str(GDS / f"{name}.gds"))
    return top.bounding_box()


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    for name, spec in ARRAYS.items():
        (x0, y0), (x1, y1) = draw(name, spec)
        print(f"{name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
