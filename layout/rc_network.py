#!/usr/bin/env python3
"""Draw the passive network alktrim_rc_network into build/gds."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
UNITS = GDS / "units"
NAME = "alktrim_rc_network"

# SIZES (um)
RES_WIDTH = 2.0          # rppd and rhigh
SEGMENT_LENGTH = 38.45   # four rppd segments a resistor, 20.015 kOhm at tt with their contacts
COMP_LENGTH = 2.34       # rhigh in series, 1.74 kOhm at tt, R + Rh + rX flat between res_typ and res_wcs
UNIT_SIDE = 9.10         # 125.7 fF bank unit, 3 % over the sizing for span against the extracted wiring
PLATE_SIDE = 37.44       # two a bank; with the spare and the extracted wiring C(16) as in the sizing
BALANCE_SIDE = 14.17     # 0.30 pF extra on V1
SWITCH_WIDTH = 2.0       # a finger, one finger per unit
SWITCH_LENGTH = 0.45
KEEPER = (0.3, 0.5)      # w, l

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PINS = {METAL1: (8, 2), METAL2: (10, 2), TOPMETAL2: (134, 2)}
TEXTS = {METAL1: (8, 25), METAL2: (10, 25), TOPMETAL2: (134, 25)}

# CAPACITOR ARRAY
# Core columns alternate ABBAABBA (A for C1, B for C2), so both banks have
# their column centroid on the array's centre line and each column carries
# one top plate net, strapped on TopMetal2. The two outer A columns hold
# bit 4 alone, so its bottom-plate tracks run under no other bit's plates;
# a coupling between bit 4 and the lower bits would count at trim 16 and
# not at trim 31, and shrink the upper span. The inner A columns hold bits
# 0 to 3 in point-symmetric pairs about the centre, so a linear gradient in
# either direction cancels for each bit. Each B unit sits beside its A twin
# (columns 0/1, 3/2, 4/5, 7/6, same row), so both banks see the same
# gradient bit by bit. Bit 0 has one unit a bank and takes the centre; the
# free place opposite it is the spare, part of the fixed capacitance.
# Rows 7 down to 0 of columns 0 and 3; columns 7 and 4 follow by symmetry,
# and s is the spare.
A_HALF = [
    ("4", "3"),
    ("4", "2"),
    ("4", "3"),
    ("4", "0"),
    ("4", "1"),
    ("4", "3"),
    ("4", "2"),
    ("4", "3"),
]
TWIN = {0: 1, 3: 2, 4: 5, 7: 6}

# BOTTOM-PLATE CHANNELS
# A track under another bit's plate couples the two bits, and that coupling
# counts only while one of them is on, so the bank stops being binary. The
# inner bits leave their plates on Metal5 stubs into channels between the
# columns instead, where their Metal3 tracks run under no plate, between
# shield lines. The channels are symmetric about the centre, so every
# centroid stays put. The shields alternate VSS and the bank's top plate, so
# that each track has one of each beside it and its length moves its bit's
# weight little.
# after core column: bank, track order left to right
CHANNELS = {1: ("B", "0123"), 3: ("A", "0123"), 5: ("B", "321")}
CHANNEL_WIDTH = 12.2     # Metal5 to Metal5
CHANNEL_STEP = 1.35      # shield to track, 1.0 um of Metal3 space
STUB_WIDTH = 0.4
STUB_OFFSET = 1.5        # stubs from the two sides of a channel on different heights
PLATE_GAP = 2.0          # MIM to MIM, so the plates' TopMetal1 clears the dummy ring's
PITCH = 12.0             # unit MIM pitch, 3.05 um of MIM space and 1.85 um of Metal5 space
CORE = 8


def core_plan():
    """{(column, row): (bank, bit)} for the 8 x 8 core, row 0 at the bottom."""
    plan = {}
    for index, (outer, inner) in enumerate(A_HALF):
        row = CORE - 1 - index
        for column, bit in ((0, outer), (3, inner)):
            plan[column, row] = bit
            plan[CORE - 1 - column, CORE - 1 - row] = "s" if bit == "0" else bit
    cells = {}
    for (column, row), bit in plan.items():
        cells[column, row] = ("A", bit)
        cells[TWIN[column], row] = ("B", bit)
    return cells


# SWITCH ROW GEOMETRY (um), measured from the array side outward
BUS_GAP = 2.0            # ring edge to the first bus
BUS_PITCH = 2.4          # a shield line between neighbouring buses
BUS_WIDTH = 0.4
SHIELD_WIDTH = 0.3
SPINE_X = 3.0            # Metal4 spine of the VSS bus shields, over the dummy column
LEVELS = {"A": "40123", "B": "43210"}  # bus of each level, from the array outward
# Shields between the levels, P on the top plate and S on VSS. C1 has the
# plate beside its bit-4 bus, to make up for that bit's long run on VSS.
SHIELDS = {"A": "PSPS", "B": "SPSP"}
# Switch slots left to right and the left edge of the first. Bit 4 stays
# last, so the keeper well keeps its drawn length.
SLOTS = {"A": ("01234", 58.2), "B": ("01234", 36.0)}
SWITCH_GAP = 1.5         # last bus to the gate bar
SLOT_GAP = 2.0
KEEPER_DROP = 4.5        # switch active to keeper active
LINE = 0.4               # Metal2 gate and bottom-plate lines

# RESISTOR BLOCK
# One row of rppd strips, D A B B A A B B A D: each resistor has two
# segments on each side of the centre, so a gradient along the row moves
# R1 and R2 alike and their ratio (Q) holds. The rhigh pair and its dummies
# sit below, H1 under the first A and H2 under the first B.
STRIPS = "DABBAABBAD"
STRIP_PITCH = 4.0
RHIGH_ROW = "DHHD"

# MISCELLANEOUS
TIE_WIDTH = 0.8
RING_MARGIN = 3.0
VIA_SIZE = 0.19
CONT_SIZE = 0.16


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    """A regular array of cuts inside a box, at least margin from its edges."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    xstart = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    ystart = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, xstart + i * pitch, ystart + j * pitch, size)


def stack(cell, x, y, low, high, size=0.6):
    """Vias from one metal to another at one place; Metal1 is 1, TopMetal2 is 7."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
    vias = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
    for level in range(low, high + 1):
        pad = size if level <= 4 else {5: 0.8, 6: 2.0, 7: 2.2}[level]
        square(cell, metals[level - 1], x, y, pad)
    for level in range(low, high):
        if level <= 4:
            square(cell, vias[level - 1], x, y, VIA_SIZE)
        elif level == 5:
            square(cell, TOPVIA1, x, y, 0.42)
        else:
            square(cell, TOPVIA2, x, y, 0.9)


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, PINS[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=TEXTS[layer][0],
                         texttype=TEXTS[layer][1]))


def make_pcell(device, name, width, length, fingers):
    """Run the kit's PCell in KLayout's Python, one device per process."""
    UNITS.mkdir(parents=True, exist_ok=True)
    path = UNITS / f"{name}.gds"
    script = str(Path(__file__).resolve().parent / "pcell_unit.py")
    arguments = [device, name, f"{width:g}u", f"{length:g}u", str(fingers), str(path)]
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


class Network:
    def __init__(self):
        self.top = gdstk.Cell(NAME)
        self.cells = []
        self.gate_ends = {}
        self.vss_rails = []
        self.left_ties = []
        self.unit = self.pcell("cmim", "rc_unit", UNIT_SIDE, UNIT_SIDE, 1)
        self.plate = self.pcell("cmim", "rc_plate", PLATE_SIDE, PLATE_SIDE, 1)
        self.balance = self.pcell("cmim", "rc_balance", BALANCE_SIDE, BALANCE_SIDE, 1)
        self.segment = self.pcell("rppd", "rc_segment", RES_WIDTH, SEGMENT_LENGTH, 1)
        self.comp = self.pcell("rhigh", "rc_comp", RES_WIDTH, COMP_LENGTH, 1)
        self.keeper = self.pcell("pmosHV", "rc_keeper", *KEEPER, 1)
        self.switches = [self.pcell("nmosHV", f"rc_switch{bit}", SWITCH_WIDTH * 2**bit, SWITCH_LENGTH, 2**bit)
                         for bit in range(5)]

    def pcell(self, device, name, width, length, fingers):
        cell = make_pcell(device, name, width, length, fingers)
        self.cells.append(cell)
        return cell

    def place(self, cell, x, y, mirror=False):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=mirror))

    # ARRAY
    def array(self):
        top = self.top
        cells = core_plan()
        self.x0, self.y0 = 0.0, 0.0
        size = CORE + 2
        # columns part at the channels
        extra = CHANNEL_WIDTH - (PITCH - UNIT_SIDE - 1.2)
        columns = [self.x0 + i * PITCH + extra * sum(1 for c in CHANNELS if c + 1 < i) for i in range(size)]
        self.ring_right = columns[-1] + UNIT_SIDE
        self.ring_top = (size - 1) * PITCH + UNIT_SIDE

        def origin(i, j):
            return columns[i], self.y0 + j * PITCH

        for i in range(size):
            for j in range(size):
                x, y = origin(i, j)
                self.place(self.unit, x, y)

        # dummy ring: Metal5 and TopMetal1 joined all round, on VSS
        edge = 0.6
        low, high = -edge, self.ring_right + edge
        for a, b in ((low, low + UNIT_SIDE + 2 * edge), (self.ring_top - UNIT_SIDE - edge, self.ring_top + edge)):
            box(top, METAL5, low, a, high, b)
        for a, b in ((low, low + UNIT_SIDE + 2 * edge), (high - UNIT_SIDE - 2 * edge, high)):
            box(top, METAL5, a, low, b, self.ring_top + edge)
        mid = UNIT_SIDE / 2
        for k in range(size - 1):
            for i, j, di, dj in ((k, 0, 1, 0), (k, size - 1, 1, 0), (0, k, 0, 1), (size - 1, k, 0, 1)):
                x, y = origin(i, j)
                if di:
                    following = origin(i + 1, j)[0]
                    box(top, TOPMETAL1, x + UNIT_SIDE - 0.5, y + mid - 1.0, following + 0.5, y + mid + 1.0)
                    square(top, TOPVIA1, (x + UNIT_SIDE + following) / 2, y + mid, 0.42)
                else:
                    box(top, TOPMETAL1, x + mid - 1.0, y + UNIT_SIDE - 0.5, x + mid + 1.0, y + PITCH + 0.5)
                    square(top, TOPVIA1, x + mid, y + (UNIT_SIDE + PITCH) / 2, 0.42)

        # top plates: a TopMetal2 strap a column, A up to the V1 bus, B down to V2
        self.bus_y = {"A": origin(0, size - 1)[1] + mid, "B": origin(0, 0)[1] + mid}
        strap = 3.0
        for c in range(CORE):
            bank = cells[c, 0][0]
            x = origin(c + 1, 0)[0] + mid
            for r in range(CORE):
                square(top, TOPVIA2, x, origin(0, r + 1)[1] + mid, 0.9)
            if bank == "A":
                y0, y1 = origin(0, 1)[1] + mid - 1.5, self.bus_y["A"]
            else:
                y0, y1 = self.bus_y["B"], origin(0, CORE)[1] + mid + 1.5
            box(top, TOPMETAL2, x - strap / 2, y0, x + strap / 2, y1)

        # bit 4: Metal4 tracks under its own columns, leaving the array
        # towards the bank's own switches
        self.tracks = {"A": {}, "B": {}}
        self.plate_risers = {"A": [], "B": []}
        for c in range(CORE):
            bank, bit = cells[c, 0]
            if bit != "4":
                continue
            x = origin(c + 1, 0)[0] + 0.7
            rows = [r for r in range(CORE) if cells[c, r][1] == bit]
            for r in rows:
                square(top, VIA4, x, origin(0, r + 1)[1] + mid, VIA_SIZE)
            if bank == "A":
                start = origin(0, min(rows) + 1)[1] + mid - 0.5
            else:
                start = origin(0, max(rows) + 1)[1] + mid + 0.5
            self.tracks[bank].setdefault(4, []).append((x, start))

        # bits 0 to 3 and the spare: channels
        bottom, summit = origin(0, 0)[1] + mid, origin(0, size - 1)[1] + mid
        for after, (bank, order) in CHANNELS.items():
            left_edge = origin(after + 1, 0)[0] + UNIT_SIDE + 0.6
            centre = left_edge + CHANNEL_WIDTH / 2
            shields = [centre + (k - 4) * CHANNEL_STEP for k in range(0, 9, 2)]
            slot = {bit: centre + (2 * k - 3) * CHANNEL_STEP for k, bit in enumerate(order)}
            sign = 1 if bank == "A" else -1
            exit_y = self.ring_top + 0.1 if bank == "A" else -0.1
            for k, x in enumerate(shields):
                if k % 2:
                    # top plate, out of the array to the bus shields
                    far = bottom if bank == "A" else summit
                    box(top, METAL3, x - SHIELD_WIDTH / 2, far, x + SHIELD_WIDTH / 2, exit_y + sign * 0.2)
                    square(top, VIA3, x, exit_y, VIA_SIZE)
                    self.plate_risers[bank].append((x, exit_y - sign * 0.3))
                    continue
                box(top, METAL3, x - SHIELD_WIDTH / 2, bottom, x + SHIELD_WIDTH / 2, summit)
                stack(top, x, bottom, 3, 5)
                stack(top, x, summit, 3, 5)

            # stubs from the plates on both sides
            reach = {}
            for c, side in ((after, 1), (after + 1, -1)):
                if cells[c, 0] == (bank, "4"):
                    continue
                plate_edge = left_edge if side > 0 else left_edge + CHANNEL_WIDTH
                for r in range(CORE):
                    bit = cells[c, r][1]
                    y = origin(0, r + 1)[1] + mid + side * STUB_OFFSET
                    # the spare's plate goes to the nearest shield (VSS)
                    x = slot[bit] if bit != "s" else shields[0 if side > 0 else -1]
                    box(top, METAL5, plate_edge - side * 0.3, y - STUB_WIDTH / 2, x, y + STUB_WIDTH / 2)
                    stack(top, x, y, 3, 5)
                    reach.setdefault(bit, []).append(y)

            # tracks out of the array, up for A and down for B
            for bit, x in slot.items():
                far = min(reach[bit]) if bank == "A" else max(reach[bit])
                box(top, METAL3, x - BUS_WIDTH / 2, far - sign * 0.3, x + BUS_WIDTH / 2, exit_y + sign * 0.2)
                square(top, VIA3, x, exit_y, VIA_SIZE)
                self.tracks[bank].setdefault(int(bit), []).append((x, exit_y - sign * 0.3))
        return cells

    # SWITCHES, KEEPERS, BUSES
    def switch_rows(self):
        for bank, sign in (("A", 1), ("B", -1)):
            self.switch_row(bank, sign)

    def switch_row(self, bank, sign):
        """Buses, switches and keepers of one bank; sign is +1 above the array, -1 below it."""
        top = self.top
        edge = self.ring_top + 0.6 if sign > 0 else -0.6

        def y(offset):
            return edge + sign * offset

        # slots
        order, x = SLOTS[bank]
        start_x = x
        slots = {}
        for bit in map(int, order):
            fingers = 2**bit
            device_x = x + 1.4
            line_x = device_x + 0.83 * fingers + 0.3 + 0.9
            slots[bit] = (x, line_x)
            x = line_x + LINE / 2 + SLOT_GAP

        # buses, each only as long as its tracks and switch need
        bus = {}
        for level, bit in enumerate(map(int, LEVELS[bank])):
            centre = y(BUS_GAP + level * BUS_PITCH + BUS_WIDTH / 2)
            bus[bit] = centre
            xs = [x for x, _ in self.tracks[bank][bit]] + [slots[bit][1]]
            box(top, METAL3, min(xs) - 0.3, centre - BUS_WIDTH / 2, max(xs) + 0.3, centre + BUS_WIDTH / 2)
        for bit, tracks in self.tracks[bank].items():
            for x, start in tracks:
                box(top, METAL4, x - 0.3, start, x + 0.3, bus[bit] + sign * 0.2)
                square(top, VIA3, x, bus[bit], VIA_SIZE)

        # shields between the buses; a Metal4 spine takes the VSS ones down to
        # the dummy ring, and the top-plate ones meet the keeper well's stack
        shield_ys = [y(BUS_GAP + (level + 0.5) * BUS_PITCH + BUS_WIDTH / 2) for level in range(4)]
        vss_ys = [centre for centre, net in zip(shield_ys, SHIELDS[bank]) if net == "S"]
        plate_ys = [centre for centre, net in zip(shield_ys, SHIELDS[bank]) if net == "P"]
        for centre in shield_ys:
            box(top, METAL3, SPINE_X - 0.3, centre - SHIELD_WIDTH / 2, self.ring_right + 0.6, centre + SHIELD_WIDTH / 2)
        box(top, METAL4, SPINE_X - 0.3, self.bus_y[bank], SPINE_X + 0.3, vss_ys[-1] + sign * 0.3)
        stack(top, SPINE_X, self.bus_y[bank], 4, 5)
        for centre in vss_ys:
            square(top, VIA3, SPINE_X, centre, VIA_SIZE)
        for x, start in self.plate_risers[bank]:
            box(top, METAL4, x - 0.3, start, x + 0.3, plate_ys[0] + sign * 0.2)
            square(top, VIA3, x, plate_ys[0], VIA_SIZE)

        # switches: active from y(switch) outward; each slot holds a switch
        # with its gate line on the left and its bottom-plate line on the right
        near = BUS_GAP + 5 * BUS_PITCH + SWITCH_GAP
        vss_rails = []
        top_rail = []
        keepers = []
        for bit in map(int, order):
            x, line_x = slots[bit]
            fingers = 2**bit
            cell = self.switches[bit]
            gate_x = x + 0.2
            device_x = x + 1.4
            # active spans y(near + 2.7) .. y(near + 4.7) with the gate bar towards the array
            active_near = near + 2.7
            self.place(cell, device_x, y(active_near), mirror=sign < 0)
            bar = (y(active_near - 0.10), y(active_near - 0.70))
            contact_y = y(active_near - 0.45)
            active = (y(active_near), y(active_near + 2.0))
            box(top, GATPOLY, device_x + 0.34, bar[0], device_x + 0.83 * (fingers - 1) + 0.79, bar[1])
            for finger in range(fingers):
                fx = device_x + 0.565 + 0.83 * finger
                square(top, CONT, fx, contact_y, CONT_SIZE)
            box(top, METAL1, gate_x - 0.2, contact_y - 0.13, device_x + 0.83 * (fingers - 1) + 0.695, contact_y + 0.13)
            box(top, METAL1, gate_x - 0.2, contact_y - 0.2, gate_x + 0.2, contact_y + 0.2)
            square(top, VIA1, gate_x, contact_y, VIA_SIZE)

            # sources down to the VSS rail beyond the active, drains on a Metal2 rail
            rail = (y(active_near + 2.0 + 0.5), y(active_near + 2.0 + 0.9))
            vss_rails.append(rail)
            drain_y = (active[0] + active[1]) / 2
            for strip in range(fingers + 1):
                sx = device_x + 0.15 + 0.83 * strip
                if strip % 2 == 0:
                    box(top, METAL1, sx - 0.08, active[1] - 0.1 * sign, sx + 0.08, rail[0])
                else:
                    box(top, METAL1, sx - 0.145, drain_y - 0.145, sx + 0.145, drain_y + 0.145)
                    square(top, VIA1, sx, drain_y, VIA_SIZE)
            box(top, METAL2, device_x + 0.15 + 0.83 - 0.2, drain_y - 0.2, line_x + LINE / 2, drain_y + 0.2)

            # keeper, gate under the gate line and source to the bottom-plate line
            keeper_near = active_near + 2.0 + KEEPER_DROP
            keeper_x = gate_x - 0.59
            keepers.append(keeper_x + 1.18)
            self.place(self.keeper, keeper_x, y(keeper_near), mirror=sign < 0)
            k_active = (y(keeper_near), y(keeper_near + 0.3))
            k_mid = (k_active[0] + k_active[1]) / 2
            # gate poly towards the switch, contact, Metal1 pad, Via1
            k_gate = y(keeper_near - 0.45)
            box(top, GATPOLY, keeper_x + 0.34, y(keeper_near - 0.18), keeper_x + 0.84, y(keeper_near - 0.62))
            square(top, CONT, gate_x, k_gate, CONT_SIZE)
            box(top, METAL1, gate_x - 0.2, k_gate - 0.2, gate_x + 0.2, k_gate + 0.2)
            square(top, VIA1, gate_x, k_gate, VIA_SIZE)
            # source strip (right) to the bottom-plate line
            box(top, METAL1, keeper_x + 0.95, k_mid - 0.15, line_x + 0.2, k_mid + 0.15)
            box(top, METAL1, line_x - 0.2, k_mid - 0.2, line_x + 0.2, k_mid + 0.2)
            square(top, VIA1, line_x, k_mid, VIA_SIZE)
            # drain strip (left) outward to the top-plate rail
            t_rail = (y(keeper_near + 0.3 + 1.0), y(keeper_near + 0.3 + 1.4))
            top_rail.append(t_rail)
            box(top, METAL1, keeper_x + 0.07, k_active[1] - 0.05 * sign, keeper_x + 0.23, t_rail[0])

            # gate line from the switch bar out past the keeper to the edge
            end = y(keeper_near + 0.3 + 3.4)
            box(top, METAL2, gate_x - LINE / 2, contact_y - sign * 0.3, gate_x + LINE / 2, end)
            self.gate_ends[bank, bit] = (gate_x, end)
            # bottom-plate line from the keeper up to the bus
            box(top, METAL2, line_x - LINE / 2, k_mid + sign * 0.3, line_x + LINE / 2, bus[bit] - sign * 0.2)
            square(top, VIA2, line_x, bus[bit], VIA_SIZE)
            box(top, METAL3, line_x - 0.2, bus[bit] - 0.2, line_x + 0.2, bus[bit] + 0.2)

        rail = vss_rails[0]
        self.vss_rails.append(rail)
        box(top, METAL1, -0.6, rail[0], self.ring_right + 0.6, rail[1])

        # keeper well and its tie to the top plate
        keeper_near = near + 2.7 + 2.0 + KEEPER_DROP
        t_rail = top_rail[0]
        well = (y(keeper_near - 1.1), y(keeper_near + 0.3 + 2.4))
        # The tie runs under the whole rail, so every keeper has one close by
        # (LU.a). The well stops 2 um past the last keeper, because its junction
        # to the substrate loads the top plate.
        tie_x = (start_x - 4.0, max(keepers) + 1.0)
        box(top, NWELL, tie_x[0] - 1.0, well[0], tie_x[1] + 1.0, well[1])
        box(top, THICK_OXIDE, tie_x[0] - 1.0, well[0], tie_x[1] + 1.0, well[1])
        tie = (t_rail[0] + t_rail[1]) / 2
        box(top, ACTIV, tie_x[0], tie - 0.3, tie_x[1], tie + 0.3)
        cuts(top, CONT, tie_x[0], tie - 0.3, tie_x[1], tie + 0.3, CONT_SIZE, 0.4, 0.07)
        box(top, METAL1, tie_x[0], tie - 0.3, tie_x[1], tie + 0.3)

        # the rail climbs to TopMetal2 left of the well and meets the bus
        stack_x = start_x - 9.0
        box(top, METAL1, stack_x, tie - 0.2, tie_x[0], tie + 0.2)
        stack(top, stack_x, tie, 1, 7)
        for centre in plate_ys:
            stack(top, stack_x, centre, 3, 7)
        box(top, TOPMETAL2, stack_x - 1.1, tie, stack_x + 1.1, self.bus_y[bank])

    # FIXED PLATES
    def plates(self):
        top = self.top
        side = PLATE_SIDE
        span = self.ring_top
        left = -PLATE_GAP - side
        right = self.ring_right + PLATE_GAP
        self.plate_left = left - 0.6
        self.plate_right = right + side + 0.6
        for x in (left, right):
            for bank, y0 in (("A", span - side), ("B", 0.0)):
                self.place(self.plate, x, y0)
                box(top, METAL5, x - 0.6, y0 - 0.6, x + side + 0.6, y0 + side + 0.6)
                bus = self.bus_y[bank]
                cuts(top, TOPVIA2, x + 1.0, bus - 2.4, x + side - 1.0, bus + 2.4, 0.9, 1.96, 0.6)
        # Metal5 joins the plates to the dummy ring (VSS)
        box(top, METAL5, left + side, -0.6, -0.6, span + 0.6)
        box(top, METAL5, self.ring_right + 0.6, -0.6, right, span + 0.6)

        # balance capacitor on V1, beside the ring on the left
        bx = -PLATE_GAP - BALANCE_SIDE
        by = span / 2 - BALANCE_SIDE / 2
        self.place(self.balance, bx, by)
        box(top, METAL5, bx - 0.6, by - 0.6, -0.6, by + BALANCE_SIDE + 0.6)
        mid = bx + BALANCE_SIDE / 2
        cuts(top, TOPVIA2, mid - 3.0, by + 1.0, mid + 3.0, by + BALANCE_SIDE - 1.0, 0.9, 1.96, 0.6)
        box(top, TOPMETAL2, mid - 3.5, by + 0.5, mid + 3.5, self.bus_y["A"])

        # V buses across plates, ring and straps
        for bank in "AB":
            bus = self.bus_y[bank]
            box(top, TOPMETAL2, self.plate_left - 6.0, bus - 3.0, self.plate_right, bus + 3.0)

        # VSS: the plates' Metal5 down to the ring of ties on the right
        for yy in (5.0, span - 5.0):
            stack(top, self.plate_right + 2.0, yy, 1, 5)
            box(top, METAL5, self.plate_right - 0.6, yy - 0.3, self.plate_right + 2.3, yy + 0.3)

    # RESISTORS
    def resistors(self):
        top = self.top
        length = SEGMENT_LENGTH
        x0 = self.plate_left - 12.0 - len(STRIPS) * STRIP_PITCH
        y0 = self.ring_top / 2 - length / 2 + 6.0
        self.res_left = x0 - 1.0
        head_low = y0 - 0.28
        head_high = y0 + length + 0.28
        positions = {}
        for index, kind in enumerate(STRIPS):
            x = x0 + index * STRIP_PITCH
            self.place(self.segment, x, y0)
            positions.setdefault(kind, []).append(x + 1.0)
        xs = [x0 + index * STRIP_PITCH + 1.0 for index in range(len(STRIPS))]

        def via_pad(x, yy):
            box(top, METAL1, x - 0.3, yy - 0.15, x + 0.3, yy + 0.15)
            square(top, VIA1, x, yy, VIA_SIZE)

        # series jumpers on Metal2: inner pairs on the nearer track
        def jumper(a, b, head, level, side):
            yy = head + side * (1.2 + level * 1.0)
            for index in (a, b):
                via_pad(xs[index], head)
                box(top, METAL2, xs[index] - 0.2, head - side * 0.3, xs[index] + 0.2, yy)
            box(top, METAL2, xs[a] - 0.2, yy - 0.2, xs[b] + 0.2, yy + 0.2)

        jumper(2, 3, head_high, 0, 1)   # R2
        jumper(6, 7, head_high, 0, 1)   # R2
        jumper(1, 4, head_high, 1, 1)   # R1
        jumper(5, 8, head_high, 1, 1)   # R1
        jumper(4, 5, head_low, 0, -1)   # R1
        jumper(3, 6, head_low, 1, -1)   # R2

        # dummies: both heads to VSS, out to the ring on the left
        tie_y = head_high + 3.2
        for index, side in ((0, -1), (len(STRIPS) - 1, 1)):
            x = xs[index]
            box(top, METAL1, x - 1.6, head_low - 0.15, x + 1.6, head_low + 0.15)
            box(top, METAL1, x - 1.6, head_high - 0.15, x + 1.6, head_high + 0.15)
            loop = x + side * 1.45
            box(top, METAL1, loop - 0.15, head_low - 0.15, loop + 0.15, tie_y + 0.3)
            box(top, METAL1, loop - 0.3, tie_y - 0.3, loop + 0.3, tie_y + 0.3)
            square(top, VIA1, loop, tie_y, VIA_SIZE)
        box(top, METAL2, xs[0] - 1.75, tie_y - 0.3, xs[-1] + 1.75, tie_y + 0.3)
        self.left_ties.append((xs[0] - 1.6, head_low))

        # rhigh row under strips 0 to 3
        rh_top = head_low - 1.2 - 2 * 1.0 - 2.0
        ry = rh_top - 0.28 - COMP_LENGTH
        for index, kind in enumerate(RHIGH_ROW):
            self.place(self.comp, x0 + index * STRIP_PITCH, ry)
        rh_low = ry - 0.28
        rh_high = ry + COMP_LENGTH + 0.28
        # H1 and H2 straight up to the first segments
        for index in (1, 2):
            box(top, METAL1, xs[index] - 0.9, rh_high - 0.15, xs[index] + 0.9, head_low + 0.15)
        # rhigh dummies to VSS on Metal1 loops, then left
        for index, side in ((0, -1), (3, 1)):
            x = xs[index]
            box(top, METAL1, x - 1.6, rh_low - 0.15, x + 1.6, rh_low + 0.15)
            box(top, METAL1, x - 1.6, rh_high - 0.15, x + 1.6, rh_high + 0.15)
            loop = x + side * 1.45
            box(top, METAL1, loop - 0.15, rh_low - 0.15, loop + 0.15, rh_high + 0.15)
        via_pad(xs[3], rh_low)
        via_pad(xs[0], rh_low)
        box(top, METAL2, xs[0] - 0.2, rh_low - 0.2, xs[3] + 0.2, rh_low + 0.2)
        self.left_ties.append((xs[0] - 1.6, rh_low))

        # ports XA and XB on the far heads of the rhigh pair
        for index, port in ((1, "XA"), (2, "XB")):
            x = xs[index]
            label(top, METAL1, port, x - 0.8, rh_low - 0.1, x + 0.8, rh_low + 0.1)
        # R2 ends at VCM, R1 at V1
        out_y = head_low - 1.2 - 2 * 1.0 - 1.0
        via_pad(xs[7], head_low)
        box(top, METAL2, xs[7] - 0.2, out_y, xs[7] + 0.2, head_low + 0.3)
        label(top, METAL2, "VCM", xs[7] - 0.2, out_y, xs[7] + 0.2, out_y + 0.6)
        via_pad(xs[8], head_low)
        v1_y = ry - 4.0
        box(top, METAL2, xs[8] - 0.2, v1_y, xs[8] + 0.2, head_low + 0.3)
        stack(top, xs[8], v1_y, 2, 7)
        lane = self.plate_left - 6.0
        box(top, TOPMETAL2, xs[8] - 1.1, v1_y - 1.1, lane + 1.5, v1_y + 1.1)
        box(top, TOPMETAL2, lane - 1.5, v1_y - 1.1, lane + 1.5, self.bus_y["A"])
        self.res_bottom = v1_y - 2.0

    # SUBSTRATE TIES AND PORTS
    def ring(self):
        top = self.top
        (x0, y0), (x1, y1) = self.top.bounding_box()
        x0, y0, x1, y1 = x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN
        half = TIE_WIDTH / 2
        for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            box(top, ACTIV, a - half, b - half, c + half, d + half)
            box(top, PSD, a - half - 0.1, b - half - 0.1, c + half + 0.1, d + half + 0.1)
            box(top, METAL1, a - half, b - half, c + half, d + half)
            # the sides leave the corners to the top and bottom rows of contacts
            inset = 0.0 if b == d else 1.0
            cuts(top, CONT, a - half, b - half + inset, c + half, d + half - inset, CONT_SIZE, 0.4, 0.12)
        label(top, METAL1, "VSS", x0 - half, (y0 + y1) / 2 - 1, x0 + half, (y0 + y1) / 2 + 1)
        return x0, y0, x1, y1

    def draw(self):
        self.array()
        self.switch_rows()
        self.plates()
        self.resistors()
        x0, y0, x1, y1 = self.ring()

        # rails and dummies out to the ring
        for rail in self.vss_rails:
            box(self.top, METAL1, x0, rail[0], x1, rail[1])
        for yy in (5.0, self.ring_top - 5.0):
            box(self.top, METAL1, self.plate_right + 1.7, yy - 0.3, x1, yy + 0.3)
        for x, yy in self.left_ties:
            box(self.top, METAL1, x0, yy - 0.15, x, yy + 0.15)

        # gate ports at the outer edges
        for (bank, bit), (x, end) in self.gate_ends.items():
            edge = y1 - 1.5 if bank == "A" else y0 + 1.5
            box(self.top, METAL2, x - LINE / 2, end, x + LINE / 2, edge)
            low, high = sorted((edge, edge - (1.0 if bank == "A" else -1.0)))
            label(self.top, METAL2, f"T{bank}{bit}", x - LINE / 2, low, x + LINE / 2, high)
        for bank in "AB":
            bus = self.bus_y[bank]
            label(self.top, TOPMETAL2, "V1" if bank == "A" else "V2", self.plate_left - 5.0, bus - 1.0,
                  self.plate_left - 3.0, bus + 1.0)

        library = gdstk.Library(NAME)
        library.add(self.top, *self.cells)
        library.write_gds(str(GDS / f"{NAME}.gds"))
        return self.top.bounding_box()


def main():
    GDS.mkdir(parents=True, exist_ok=True)
    (x0, y0), (x1, y1) = Network().draw()
    print(f"{NAME}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
