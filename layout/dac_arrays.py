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
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# PLACEMENT
# Top row first. R is the reference (2 units), A bit 0 (2), B bit 1 (4),
# C bit 2 (8), D bit 3 (16), x a dummy. The 18 x 4 grid keeps the tall
# two-finger units within 2:1 with a full dummy ring, and the inner 16 x 2
# block holds the 32 active units. The lower row is the upper one reversed,
# so every group is point-symmetric about the centre and a linear gradient
# along either axis cancels in every ratio. R and A hold the four centre
# places. B, C and D each sit at about 24 column pitches squared of mean
# squared distance, so a quadratic gradient moves codes 2 to 15 nearly
# alike (doc/gradient.rst).
PLAN = [
    "xxxxxxxxxxxxxxxxxx",
    "xCDDCDBDRADCCDDBDx",
    "xDBDDCCDARDBDCDDCx",
    "xxxxxxxxxxxxxxxxxx",
]
NETS = {"R": "DREF", "A": "D0", "B": "D1", "C": "D2", "D": "D3"}
TRACKS = ["G", "DREF", "D0", "D1", "D2", "D3"]  # spines outward; drain tracks bottom to top over a unit

# Two-finger units of 40 um^2 (P) and 39.2 um^2 (N) of gate, in fingers of
# 25 um and 14 um. Magic extracts every finger as a device, and the filter's
# run time follows that count, so the units keep two fingers and the grid is
# made wide instead. The unit entry is the active box that the PCell draws,
# checked on every run, so the pitches can be read without KLayout.
ARRAYS = {
    "alktrim_dac_parray": {"device": "pmosHV", "w": "50u", "l": "0.8u", "fingers": 2, "unit": (2.66, 25.0),
                           "rail": "VDD", "well": True},
    "alktrim_dac_narray": {"device": "nmosHV", "w": "28u", "l": "1.4u", "fingers": 2, "unit": (3.86, 14.0),
                           "rail": "VSS", "well": False},
}

# TRACK GEOMETRY (um)
# Drain tracks run over the units, gate tracks in the channel above each
# row, then the next row's source rail with a substrate tie under it. Every
# row carries every track, so every unit sees the same metal around it. The
# rails and ring sides carry Metal3 over Metal2 for the IR drop below.
COLUMN_GAP = 1.0
GATE_BAR = (0.10, 0.52)            # poly bar above the active, from its top edge
GATE_TRACK = (0.08, 0.54)          # Metal2
DRAIN_WIDTH = 0.40
RAIL_GAP = 0.30                    # source rail top below the active
RAIL_WIDTH = 4.8
RAIL_SPACE = 0.40                  # gate track to the next rail
CHANNEL = GATE_TRACK[1] + RAIL_SPACE + RAIL_WIDTH + RAIL_GAP
TIE = (0.30, 0.90)                 # tie active in the rail, from its bottom edge
RAIL_VIAS = 1.0                    # Via1 in the rail above this, clear of the tie contacts
STUB = 0.36                        # Metal1 stubs and pads
SPINE_WIDTH = 0.40
SPINE_PITCH = 0.90
SPINE_OFFSET = 1.20                # first spine centre left of the array
RING_GAP = 1.0
RING_METAL = 2.0                   # top and bottom
SIDE_METAL = 8.0                   # left and right, which feed the row rails
SOURCE_EDGE = 0.60                 # source plate beyond the outer columns
TIE_WIDTH = 0.60
CONT_SIZE = 0.16
CONT_PITCH = 0.40
VIA_SIZE = 0.19
VIA_PITCH = 0.50

# SOURCE RAIL IR DROP, BY HAND
# Extraction is capacitance only, so the drop is worked out here from the
# kit's high-end sheet resistances (Metal1 135 mOhm/sq, Metal2 and Metal3
# 103 mOhm/sq, Cont 17 Ohm) at 45 uA a unit and 32 active units, sixteen in
# each of the two inner rows (720 uA a row), 1.44 mA in all. The supply is
# taken at the middle of the two loaded rails on both ring sides.
# - Ring sides: Metal1 to Metal3 stacked, 8 um wide, 4.7 mOhm/um, from the pin
#   half a row pitch (15.5 um P, 10.0 um N) to each loaded rail: 24 to 28 uV
#   (P) and 16 to 18 uV (N) at the rail ends.
# - Row rail: Metal1 to Metal3, 4.8 um wide (8.0 mOhm/um), under the units,
#   Metal2 and Metal3 alone (10.7 mOhm/um) for 6.3 um past the spines on the
#   left and 0.4 um on the right, fed from both ends. Solving the ladder with
#   each unit as two 22.5 uA taps at its source plates, together with the
#   ring, gives 47 to 90 uV (P) and 42 to 97 uV (N) at the foot of the units.
#   Without the Metal3 the middle units of the P array would reach 0.20 mV
#   in all.
# - Inside a unit, each 1.46 um source plate is shared by two columns and
#   carries up to 45 uA along the finger: 52 uV (P, 25 um) and 29 uV (N,
#   14 um) at the far end, plus 5 uV (P, 73 contacts a strip) and 9 uV (N, 41)
#   in the contacts. A unit beside a dummy column shares its outer plate with
#   a unit that carries nothing, so its outer finger sees half of that.
# - Worst unit: 90 + 57 = 0.15 mV (P), 97 + 38 = 0.14 mV (N), under 0.2 mV.
#   The spread between units is 0.06 mV in both, 0.05 % of unit current at
#   gm/ID 8.
# - The groups do not see the same mean drop. From the same ladder with the
#   plates, R and A see 141 uV, B 126 uV, C 123 uV and D 124 uV (P), and R
#   and A 126 uV, B 105 uV, C 104 uV and D 104 uV (N). R and A hold the middle
#   of the rails, farthest from both feeds, so every bit sits 15 to 18 uV (P)
#   and 21 to 22 uV (N) nearer the rail than the reference. That raises each
#   bit against the reference by about 0.014 % (P) and 0.017 % (N) at gm/ID
#   8, nearly alike at every code.


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, x0, y0, x1, y1, layer=VIA1):
    """Via1 or Via2 on a regular grid inside an overlap of the metals it joins."""
    margin = 0.1 + VIA_SIZE / 2
    columns = max(1, int((x1 - x0 - 2 * margin) / VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin) / VIA_PITCH) + 1)
    xstart = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2
    ystart = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, xstart + i * VIA_PITCH, ystart + j * VIA_PITCH, VIA_SIZE)


def pitches(name):
    """Column and row pitch of an array in um."""
    width, height = ARRAYS[name]["unit"]
    return width + COLUMN_GAP, height + CHANNEL


def make_unit(name, spec):
    """Run the kit's PCell in KLayout's Python, one device per process."""
    UNITS.mkdir(parents=True, exist_ok=True)
    path = UNITS / f"{name}_unit.gds"
    script = str(Path(__file__).resolve().parent / "pcell_unit.py")
    arguments = [spec["device"], f"{name}_unit", spec["w"], spec["l"], str(spec["fingers"]), str(path)]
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


def unit_shapes(unit, spec):
    """Active box, poly fingers and Metal1 strips of the PCell, left to right."""
    def boxes(layer):
        found = [polygon.bounding_box() for polygon in unit.polygons
                 if (polygon.layer, polygon.datatype) == layer]
        return sorted(found, key=lambda b: b[0][0])

    active = max(boxes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    fingers = boxes(GATPOLY)
    strips = boxes(METAL1)
    count = spec["fingers"]
    if len(fingers) != count or len(strips) != count + 1:
        raise SystemExit(f"dac_arrays: {unit.name} is not a {count}-finger unit")
    if active[0] != (0, 0):
        raise SystemExit(f"dac_arrays: {unit.name} active does not start at the origin")
    size = tuple(round(value, 3) for value in active[1])
    if size != spec["unit"]:
        raise SystemExit(f"dac_arrays: {unit.name} active is {size}, the plan expects {spec['unit']}")
    oxide = boxes(THICK_OXIDE)[0]
    return active[1], fingers, strips, oxide


def draw(name, spec):
    unit = make_unit(name, spec)
    (width, height), fingers, strips, oxide = unit_shapes(unit, spec)
    strip_x = [(s[0][0] + s[1][0]) / 2 for s in strips]
    finger_x = [(f[0][0] + f[1][0]) / 2 for f in fingers]
    drain_x = strip_x[1]
    drain_slots = len(TRACKS) - 1

    top = gdstk.Cell(name)
    pitch_x, pitch_y = pitches(name)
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
        rail = (y0 - RAIL_GAP - RAIL_WIDTH, y0 - RAIL_GAP)
        pad_y = ytop + (GATE_BAR[0] + GATE_BAR[1]) / 2
        track_y = [y0 + (slot + 0.5) * height / drain_slots for slot in range(drain_slots)]

        for column, group in enumerate(plan_row):
            x0 = column * pitch_x
            top.add(gdstk.Reference(unit, (x0, y0)))

            # gate bar and its contacts
            box(top, GATPOLY, x0 + fingers[0][0][0], ytop + GATE_BAR[0],
                x0 + fingers[-1][1][0], ytop + GATE_BAR[1])
            for fx in finger_x:
                square(top, CONT, x0 + fx, pad_y, CONT_SIZE)
                square(top, METAL1, x0 + fx, pad_y, STUB)

            dx = x0 + drain_x
            if group == "x":
                # dummy: drain to the rail and to the gate pads
                box(top, METAL1, dx - STUB / 2, rail[1] - 0.1, dx + STUB / 2, y0 + 0.5)
                box(top, METAL1, dx - STUB / 2, ytop - 0.5, dx + STUB / 2, pad_y + STUB / 2)
                box(top, METAL1, x0 + finger_x[0] - STUB / 2, pad_y - STUB / 2,
                    x0 + finger_x[-1] + STUB / 2, pad_y + STUB / 2)
                continue

            for fx in finger_x:
                square(top, VIA1, x0 + fx, pad_y, VIA_SIZE)
            y = track_y[TRACKS.index(NETS[group]) - 1]
            square(top, METAL1, dx, y, STUB)
            square(top, VIA1, dx, y, VIA_SIZE)

        # source plates, each shared by the facing strips of two columns and
        # run down into the row rail
        for column in range(columns + 1):
            if column == 0:
                left = -SOURCE_EDGE
            else:
                left = (column - 1) * pitch_x + strips[-1][0][0]
            if column == columns:
                right = array_right + SOURCE_EDGE
            else:
                right = column * pitch_x + strips[0][1][0]
            box(top, METAL1, left, rail[1] - 0.1, right, ytop)

        # one thick-oxide box a row, because the NMOS PCell's own boxes
        # leave gaps under the 0.86 um TGO space between columns
        box(top, THICK_OXIDE, oxide[0][0], y0 + oxide[0][1],
            array_right + oxide[1][0] - width, y0 + oxide[1][1])

        # row source rail, Metal1 under the units, Metal2 and Metal3 out to the ring
        box(top, METAL1, -SOURCE_EDGE, rail[0], array_right + SOURCE_EDGE, rail[1])
        box(top, METAL2, outer[0], rail[0], outer[2], rail[1])
        box(top, METAL3, outer[0], rail[0], outer[2], rail[1])
        via_array(top, -SOURCE_EDGE, rail[0] + RAIL_VIAS, array_right + SOURCE_EDGE, rail[1])
        via_array(top, inner_left, rail[0], inner_right, rail[1], VIA2)

        # substrate tie under the rail, so no device is far from a tie
        tie = (rail[0] + TIE[0], rail[0] + TIE[1])
        box(top, ACTIV, -SOURCE_EDGE, tie[0], array_right + SOURCE_EDGE, tie[1])
        if not spec["well"]:
            box(top, PSD, -SOURCE_EDGE - 0.1, tie[0] - 0.1, array_right + SOURCE_EDGE + 0.1, tie[1] + 0.1)
        count = int((array_right + 2 * SOURCE_EDGE - 0.4) / CONT_PITCH) + 1
        for i in range(count):
            square(top, CONT, -SOURCE_EDGE + 0.2 + i * CONT_PITCH, (tie[0] + tie[1]) / 2, CONT_SIZE)

        if any(group != "x" for group in plan_row):
            loaded_rails.append((rail[0] + rail[1]) / 2)

        # gate and drain tracks of the row
        for slot, net in enumerate(TRACKS):
            if slot == 0:
                low, high = ytop + GATE_TRACK[0], ytop + GATE_TRACK[1]
            else:
                low = track_y[slot - 1] - DRAIN_WIDTH / 2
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
    # Metal1 all round. The two sides that take the row rails stack Metal1 to
    # Metal3 with vias over their whole length, because the pins sit on
    # Metal1 half a row pitch from the loaded rails.
    box(top, METAL1, outer[0], outer[1], outer[2], inner_bottom)
    box(top, METAL1, outer[0], inner_top, outer[2], outer[3])
    for x0, x1 in ((outer[0], inner_left), (inner_right, outer[2])):
        box(top, METAL1, x0, outer[1], x1, outer[3])
        box(top, METAL2, x0, outer[1], x1, outer[3])
        box(top, METAL3, x0, outer[1], x1, outer[3])
        via_array(top, x0, outer[1], x1, outer[3])
        via_array(top, x0, outer[1], x1, outer[3], VIA2)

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
