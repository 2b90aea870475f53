"""Model of the band-pass fitted from block runs, checked against the whole filter at one corner."""

import argparse
import itertools
import os
import pathlib
import re
import sys
import time

import numpy as np

from . import model, rawfile, response, search, spice

REFERENCE_FREQUENCY = model.TRIM_TONE
TRIM_CODE = 16
CODES = list(range(1, 16))
# The whole filter is compared with the model at these codes only
COMPARE_CODES = [1, 4, 7, 8, 15]
# Code 0, each bit alone and each pair of bits. The bottom-plate lines of two bits couple wherever one
# is on and the other off, and a capacitance network of switched nets is exactly pairwise, so these 16
# codes give the bank at all 32.
BANK_CODES = (0,) + tuple(1 << bit for bit in range(5)) + tuple(
    (1 << low) | (1 << high) for low, high in itertools.combinations(range(5), 2))
# B's mirror delay is printed at these codes; it is fitted at every X code and interpolated between them
DELAY_CODES = (1, 7, 8, 15)
# B is driven at these codes at the corner's own point. With code 0 they fix K of each bit and the Z
# admittance of each bit and its pair term exactly, and code 2 is left out.
X_CODES = (1, 4, 7, 8, 15)
# At every other point B is driven at code 4 only. Each bit there keeps the own point's share of K
# (the four bits read the same K per unit within 2e-5 at every corner), the Z admittance keeps its
# shape over the codes with a scale fitted at code 4, and the delay is code 4's at every code.
END_X_CODES = (4,)
YIELD_DIES = 10000
YIELD_SEED = 20240
TRIM_POINT = (3.3, 27.0)
END_POINTS = [(3.0, -40.0), (3.0, 105.0), (3.6, -40.0), (3.6, 105.0)]
SWEEP_TEMPERATURES = (-40, -20, 0, 27, 50, 75, 105)
# The nominal drain voltage of a mirror unit under its wide-swing cascode
UNIT_VDS = 0.35
# Y of a conveyor whose X or Z is driven is held at VDD/2 through this resistance
HOLD_OHM = 1e3
# X of B in the Y drive is loaded by this resistance to VDD/2
PLAIN_LOAD_OHM = 20e3
# Kit mismatch of the hv MOS threshold, V um (n, p)
A_VT = {"n": 7e-3, "p": 4.5e-3}

TOP = spice.ROOT / "spice" / "alktrimbandpass.spice"
NETWORK_CELL = "alktrim_rc_network"
NETWORK = spice.ROOT / "spice" / f"{NETWORK_CELL}.spice"
PASSIVES = ["xcl1", "xcx", "xcl2", "xwv1", "xwv2", "xwxa", "xwxb", "xwella", "xwellb"]
# Parts of the network simulated alone: the balance capacitor at V1 and the rhigh segment of each resistor
NETWORK_PARTS = ["xcv1", "xr1h", "xr2h"]
NETWORK_SIGNALS = ["xa", "v1", "xb", "vcm", "v2"]
OUTPUT_STAGE = ["xout", "xmco", "xwco", "xrco", "xcco", "xwout"]
RAILS = {"vdd": "vdd", "vss": "0"}
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BlockError(Exception):
    pass


# NETLIST TEXT

def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BlockError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def top_parts(names, text=None):
    """The instance lines of the top cell with the given names, as (name, nodes, model, parameters)."""
    return cell_parts("alktrimbandpass", names, TOP.read_text() if text is None else text)


def network_parts(names, text=None):
    return cell_parts(NETWORK_CELL, names, NETWORK.read_text() if text is None else text)


def cell_parts(cell, names, text):
    found = {name: part for name, part in cell_instances(cell, text).items() if name in names}
    if missing := [name for name in names if name not in found]:
        raise BlockError(f"{cell} lacks {', '.join(missing)}")
    return found


def cell_instances(cell, text):
    """Every instance line of a subcircuit as (nodes, model, parameters), with its own .param values put
    into every {expression}."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise BlockError(f"no {cell} subcircuit in its netlist")
    values = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", body[1]):
        values.update((name.lower(), number(value)) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.split(";")[0]))
    found = {}
    for line in body[1].splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0].lower() == "x":
            first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
            parameters = " ".join(_resolved(word, values) for word in words[first_parameter:])
            found[words[0].lower()] = (words[1:first_parameter - 1], words[first_parameter - 1], parameters)
    return found


def _resolved(word, values):
    """key={expression} with the subcircuit's parameters put in, as key=number; other words unchanged."""
    def evaluate(found):
        expression = re.sub(r"[a-z_]\w*", lambda name: repr(values[name[0]]) if name[0] in values else name[0],
                            found[1].lower())
        if not re.fullmatch(r"[0-9.e+\-*/() ]+", expression):
            raise BlockError(f"'{found[0]}' holds names that the subcircuit does not define")
        return f"{eval(expression):.6g}"
    return re.sub(r"\{([^}]*)\}", evaluate, word)


def network_ports(text=None):
    """Signal ports of the network by role, and the five trim ports of each bank from bit 0 up.

    The trim ports are told apart by their own names (TA0 to TA4 for the bank at V1, TB0 to TB4
    for the bank at V2), never by the top cell's wiring, so the model's banks do not follow a wiring
    fault of the top cell.
    """
    text = NETWORK.read_text() if text is None else text
    found = re.search(rf"(?im)^\.subckt\s+{NETWORK_CELL}\s+(.+)$", text)
    if not found:
        raise BlockError(f"no {NETWORK_CELL} subcircuit in its netlist")
    ports = found[1].split()
    names = [port.lower() for port in ports]
    trims = {bank: [f"t{letter}{bit}" for bit in range(5)] for bank, letter in ((1, "a"), (2, "b"))}
    expected = NETWORK_SIGNALS + ["vss"] + trims[1] + trims[2]
    if sorted(names) != sorted(expected):
        raise BlockError(f"{NETWORK_CELL} has the ports {' '.join(ports)}, not {' '.join(expected)}")
    return names, trims


def unit_size(cell, polarity):
    """Width and length of the first mirror unit of a drawn array, in um, from its schematic text."""
    text = (spice.ROOT / "spice" / f"{cell}.spice").read_text()
    found = re.search(rf"(?im)^x\S+\s+(?:\S+\s+){{4}}sg13_hv_{polarity}\s+w=(\S+)\s+l=(\S+)", text)
    if not found:
        raise BlockError(f"no sg13_hv_{polarity} unit in {cell}")
    return number(found[1]) * 1e6, number(found[2]) * 1e6


def ccii_unit_sizes():
    """Width and length of the CCII output mirror units (XMP3, XMN3), in um."""
    text = (spice.ROOT / "spice" / "alktrim_ccii.spice").read_text()
    sizes = {}
    for name, polarity in (("xmp3", "p"), ("xmn3", "n")):
        found = re.search(rf"(?im)^{name}\s+(?:\S+\s+){{4}}sg13_hv_\w+\s+w=(\S+)\s+l=(\S+)", text)
        if not found:
            raise BlockError(f"no {name} in alktrim_ccii")
        sizes[polarity] = number(found[1]) * 1e6, number(found[2]) * 1e6
    return sizes


# BLOCK DECK

def _bias(tag):
    return [f"IREF_{tag} vdd iref_{tag} 10u", f"Xbias_{tag} vdd 0 iref_{tag} nb_{tag} nc_{tag} alktrim_bias"]


def _code_lines(tag, code):
    lines = []
    for bit in range(4):
        lines += [f"VK{bit}_{tag} kd{bit}_{tag} 0 {{{(code >> bit) & 1}*vdd}}", f"RK{bit}_{tag} kd{bit}_{tag} k{bit}_{tag} 1k"]
    return lines


def _held_y(tag):
    return [f"VY_{tag} yd_{tag} 0 {{vdd/2}}", f"RY_{tag} yd_{tag} y_{tag} {HOLD_OHM:g}"]


def _network(tag, nodes, trims=(0, 0)):
    """One network instance: the given ports on the given nodes, every other signal port held at VDD/2 and
    the trim ports of bank 1 and bank 2 at their codes."""
    ports, trim_ports = network_ports()
    lines, mapping = [], dict(vss="0")
    for port in NETWORK_SIGNALS:
        if port not in nodes:
            mapping[port] = f"h{port}_{tag}"
            lines.append(f"VH{port}_{tag} h{port}_{tag} 0 {{vdd/2}}")
    for bank, code in zip((1, 2), trims):
        for bit, port in enumerate(trim_ports[bank]):
            mapping[port] = f"{port}_{tag}"
            lines.append(f"V{port}_{tag} {port}_{tag} 0 {{{(code >> bit) & 1}*vdd}}")
    mapping.update(nodes)
    return [f"XN_{tag} {' '.join(mapping[port] for port in ports)} {NETWORK_CELL}"] + lines


def _resistor_load(tag, side):
    """X to an AC ground through the network's R1 (side 1) or R2 (side 2); the far end current is read in VR."""
    near, far = ("xa", "v1") if side == 1 else ("xb", "vcm")
    return _network(tag, {near: f"x_{tag}", far: f"r_{tag}"}) + [f"VR_{tag} r_{tag} 0 {{vdd/2}}"]


def _dcccii(tag, code):
    return _code_lines(tag, code) + [f"X_{tag} vdd 0 y_{tag} x_{tag} z_{tag} k0_{tag} k1_{tag} k2_{tag} k3_{tag} nb_{tag} nc_{tag} alktrim_dcccii"]


def _mapped(name, part, mapping, tag):
    nodes, model_name, parameters = part
    mapped = [mapping.get(node.lower(), f"{node.lower()}_{tag}") for node in nodes]
    return f"{name}_{tag} {' '.join(mapped)} {model_name} {parameters}"


def fixtures(units, banks=True, x_codes=X_CODES):
    """Every block fixture of one supply and temperature point, each a deck of its own, and the trim
    banks only if asked.

    A deck per fixture keeps each operating point small: ngspice's gmin stepping costs grow faster
    than the circuit, so one deck holding every fixture took several times longer.
    """
    passives = top_parts(PASSIVES) | network_parts(NETWORK_PARTS)
    stage = top_parts(OUTPUT_STAGE)
    decks = {}

    # PLAIN CCII
    # ax: AC current into X; az: AC voltage on Z; ay: AC voltage on Y with X loaded by R1
    def ccii(tag):
        return _bias(tag) + [f"X_{tag} vdd 0 y_{tag} x_{tag} z_{tag} nb_{tag} nc_{tag} alktrim_ccii"]

    # The plain CCII, the output stage and the passives converge easily and share one deck.
    small = ccii("ax") + _held_y("ax") + ["I_ax 0 x_ax dc 0 ac 1", "VZ_ax z_ax 0 {vdd/2}"]
    small += ccii("az") + _held_y("az") + _resistor_load("az", 1) + ["VZ_az z_az 0 dc {vdd/2} ac 1"]
    small += ccii("ay") + ["VY_ay y_ay 0 dc {vdd/2} ac 1"] + _resistor_load("ay", 1) + ["VZ_ay z_ay 0 {vdd/2}"]

    # DCCCII
    # bx: X drive at each code of x_codes, then Z drive in the same deck; by: Y drive at code 4.
    # X is left on its current source for the Z drive, because Z reaches X only through the
    # cascodes' drain capacitance.
    for code in x_codes:
        tag = f"bx{code}"
        decks[tag] = (_bias(tag) + _dcccii(tag, code) + _held_y(tag)
                      + [f"I_{tag} 0 x_{tag} dc 0 ac 1", f"VZ_{tag} z_{tag} 0 dc {{vdd/2}} ac 0"])
    # by loads X with a plain resistor, which solves faster than a network instance; c_x and the
    # follower do not depend on the load
    decks["by"] = (_bias("by") + _dcccii("by", 4) + ["VY_by y_by 0 dc {vdd/2} ac 1"]
                   + [f"RL_by x_by r_by {PLAIN_LOAD_OHM:g}", "VR_by r_by 0 {vdd/2}", "VZ_by z_by 0 {vdd/2}"])

    # MIRROR UNITS AT CODE 0
    # The code 0 Z fixture is built from the DCCCII's two parts, so a copy of one P and one N array
    # unit can hang on XP and XN and give its gm and current at the mirror's own gate voltage.
    # Every unit keeps its operating point at every code, so code 0 serves.
    (wp, lp), (wn, ln) = units["p"], units["n"]
    decks["bz0"] = _bias("bz0") + _code_lines("bz0", 0) + _held_y("bz0") + [
        "Xin_bz0 vdd 0 y_bz0 x_bz0 xp_bz0 xn_bz0 nb_bz0 nc_bz0 alktrim_tl_input",
        "Xmirror_bz0 vdd 0 xp_bz0 xn_bz0 z_bz0 k0_bz0 k1_bz0 k2_bz0 k3_bz0 nb_bz0 nc_bz0 alktrim_mirror_dac",
        "VZ_bz0 z_bz0 0 dc {vdd/2} ac 1",
        f"XUP_bz0 dp_bz0 xp_bz0 vdd vdd sg13_hv_pmos w={wp:g}u l={lp:g}u ng=2 as={wp * 0.34:g}p ad={wp * 0.19:g}p "
        f"ps={2 * wp + 1.36:g}u pd={wp + 0.76:g}u",
        f"XUN_bz0 dn_bz0 xn_bz0 0 0 sg13_hv_nmos w={wn:g}u l={ln:g}u ng=2 as={wn * 0.34:g}p ad={wn * 0.19:g}p "
        f"ps={2 * wn + 1.36:g}u pd={wn + 0.76:g}u",
        f"VDP_bz0 dp_bz0 0 {{vdd-{UNIT_VDS}}}", f"VDN_bz0 dn_bz0 0 {UNIT_VDS}"]

    # OUTPUT STAGE
    # The buffer with its cascode, as in the top cell, into the bench's 2 pF
    mapping = dict(RAILS, v2="y_ob", vout="out_ob", nb="nb_ob", nc="nc_ob")
    small += (_bias("ob") + [_mapped(name, stage[name], mapping, "ob") for name in OUTPUT_STAGE]
              + ["VY_ob y_ob 0 dc {vdd/2} ac 1", "Cload_ob out_ob 0 2p"])

    # NETWORK
    # Each resistor driven at its X end, the far end held; each bank driven at its node at its own trim
    # ports, the other nodes held. The banks take 32 network instances and move by less than 0.05 %
    # between the supply and temperature ends, so they have a deck of their own, run at one point.
    lines = small
    for side, (near, far) in ((1, ("xa", "v1")), (2, ("xb", "vcm"))):
        tag = f"nr{side}"
        lines += _network(tag, {near: f"pa_{tag}", far: f"pb_{tag}"})
        lines += [f"VPA_{tag} pa_{tag} 0 dc {{vdd/2}} ac 1", f"VPB_{tag} pb_{tag} 0 {{vdd/2}}"]
    # V1 driven and V2 held, both banks at trim 16: the far-end current is the coupling inside the network
    lines += _network("n12", {"v1": "pa_n12", "v2": "pb_n12"}, (TRIM_CODE, TRIM_CODE))
    lines += ["VPA_n12 pa_n12 0 dc {vdd/2} ac 1", "VPB_n12 pb_n12 0 {vdd/2}"]
    if banks:
        decks["banks"] = []
        for code in BANK_CODES:
            for bank, node, trims in ((1, "v1", (code, 0)), (2, "v2", (0, code))):
                tag = f"nc{bank}t{code}"
                decks["banks"] += _network(tag, {node: f"pa_{tag}"}, trims) + [f"VPA_{tag} pa_{tag} 0 dc {{vdd/2}} ac 1"]

    # PARTS ALONE
    # The first signal net is driven, a second one or VCM is held; rails stay rails.
    for name in PASSIVES + NETWORK_PARTS:
        nodes = [node.lower() for node in passives[name][0]]
        signals = list(dict.fromkeys(node for node in nodes if node not in RAILS and node != "vcm"))
        mapping = dict(RAILS, vcm=f"pb_{name}")
        mapping[signals[0]] = f"pa_{name}"
        if len(signals) > 1:
            mapping[signals[1]] = f"pb_{name}"
        lines += [_mapped(name, passives[name], mapping, "p"), f"VPA_{name} pa_{name} 0 dc {{vdd/2}} ac 1"]
        if len(signals) > 1 or "vcm" in nodes:
            lines += [f"VPB_{name} pb_{name} 0 {{vdd/2}}"]
    decks["small"] = lines
    return decks


SAVED = {"small": (["i(vz_ax)", "v(x_ax)", "i(vy_ax)", "i(vz_az)", "i(vy_ay)", "v(x_ay)", "i(vz_ay)", "i(vr_ay)",
                    "v(out_ob)", "i(vy_ob)", "i(vpa_nr1)", "i(vpb_nr1)", "i(vpa_nr2)", "i(vpb_nr2)"]
                   + [f"i(vpa_{name})" for name in PASSIVES + NETWORK_PARTS] + ["i(vpb_xr1h)", "i(vpb_xr2h)", "i(vpb_xcx)", "i(vpb_n12)"]),
         "banks": [f"i(vpa_nc{bank}t{code})" for bank in (1, 2) for code in BANK_CODES],
         "by": ["i(vz_by)", "i(vy_by)", "v(x_by)", "i(vr_by)"], "bz0": ["i(vz_bz0)"]}
SAVED.update({f"bx{code}": [f"v(x_bx{code})", f"i(vz_bx{code})", f"i(vy_bx{code})"] for code in X_CODES})
# The Z drive of a bx deck, written under the bz name of its code
Z_DRIVES = {f"bx{code}": f"bz{code}" for code in X_CODES}
UNIT_VALUES = {f"unit_{polarity}_{item}": f"@n.xu{polarity}_bz0.nsg13_hv_{kind}[{item}]"
               for polarity, kind in (("p", "pmos"), ("n", "nmos")) for item in ("ids", "gm")}


def run_blocks(setup, vdd, temp, units, name, banks=True, x_codes=X_CODES):
    """Each fixture deck with AC at 1 kHz and at the trim tone; the unit values, and the plots at the two frequencies."""
    units_op, low, tone = {}, {}, {}
    sweep = f"ac lin 3 1k {2 * REFERENCE_FREQUENCY - 1e3:.12g}"
    for tag, lines in fixtures(units, banks, x_codes).items():
        deck = f"{name}_{tag}"
        saved = " ".join(SAVED[tag])
        control = ["set filetype=binary", f"save {saved}", sweep, f"write {deck}.raw {saved}"]
        if tag in Z_DRIVES:
            control += [f"alter @i_{tag}[acmag]=0", f"alter @vz_{tag}[acmag]=1", sweep,
                        f"write {deck}z.raw i(vz_{tag})"]
        if tag == "bz0":
            # Device values after the AC analysis are those of its operating point
            for vector, query in UNIT_VALUES.items():
                control += [f"let {vector} = {query}", f'echo "{vector} = $&{vector}"']
        log = setup.run(deck, "\n".join(["VDD vdd 0 {vdd}"] + lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n",
                        vdd, temp)
        plot = rawfile.read(setup.folder / f"{deck}.raw")[0]
        frequency = rawfile.vector(plot, "frequency").real
        # ngspice can drop the last point of a lin sweep, so the tone is the middle of three
        if frequency.size < 2 or abs(frequency[0] / 1e3 - 1) > 1e-9 or abs(frequency[1] / REFERENCE_FREQUENCY - 1) > 1e-9:
            raise BlockError(f"{deck}.raw holds frequencies {frequency}, not 1 kHz and the trim tone")
        for vector in SAVED[tag]:
            values = rawfile.vector(plot, vector)
            low[vector], tone[vector] = values[:1], values[1:2]
        if tag in Z_DRIVES:
            plot = rawfile.read(setup.folder / f"{deck}z.raw")[0]
            values = rawfile.vector(plot, f"i(vz_{tag})")
            if values.size < 2:
                raise BlockError(f"{deck}z.raw holds {values.size} points, not 1 kHz and the trim tone")
            low[f"i(vz_{Z_DRIVES[tag]})"], tone[f"i(vz_{Z_DRIVES[tag]})"] = values[:1], values[1:2]
        if tag == "bz0":
            for vector in UNIT_VALUES:
                found = re.findall(rf"(?m)^{vector} = (\S+)\s*$", log)
                if len(found) != 1:
                    raise BlockError(f"{deck}.log gives {vector} {len(found)} times")
                units_op[vector] = np.array([number(found[0])])
    return ({"name": f"{name} mirror units", "vectors": units_op}, {"name": f"{name} at 1 kHz", "vectors": low},
            {"name": f"{name} at the trim tone", "vectors": tone})


# FIT

def _value(plot, name):
    vector = rawfile.vector(plot, name)
    if vector.size != 1 or not np.isfinite(vector[0]):
        raise BlockError(f"{name} in plot '{plot['name']}' is not one finite value")
    return complex(vector[0])


def _within(name, value, low=0.0, high=np.inf):
    if not np.isfinite(value) or not low < value < high:
        raise BlockError(f"block fit gives {name} = {value:.4g}, outside ({low:g}, {high:g})")
    return float(value)


def mirror_terms(low, tone):
    """Lag and delay of a mirror from its gain at 1 kHz, which must be positive, and at the trim tone.

    The fall of the magnitude gives a first-order lag (the CCII's rhigh gate lag, the mirror pole), and
    the phase left over once the lag's is taken out is a delay, negative where a lead outweighs it. A
    magnitude that rises at the tone is taken as no lag.
    """
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    ratio = abs(tone) / abs(low)
    if not np.isfinite(ratio) or not 0.5 < ratio < 1.2 or not low.real > 0:
        raise BlockError(f"mirror gain of {low:.4g} at 1 kHz falls to {ratio:.4g} of it at the trim tone")
    lag = np.sqrt(max(1 / ratio ** 2 - 1, 0.0)) / omega
    delay = (-np.angle(tone) - np.arctan(omega * lag)) / omega
    return _within("mirror lag", lag, -1e-12, 50e-9), _within("mirror delay", delay, -50e-9, 50e-9)


def z_terms(low, tone, code):
    """Conductance, capacitance and s^2 term of B's Z admittance at one code."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    admittance = -_value(low, f"i(vz_bz{code})"), -_value(tone, f"i(vz_bz{code})")
    return np.array([admittance[0].real, admittance[1].imag / omega, (admittance[0].real - admittance[1].real) / omega ** 2])


def dac_zero(low, tone):
    return tuple(float(value) for value in z_terms(low, tone, 0))


def fit_dac(low, tone, x_codes, reference=None):
    """K per bit, B's Z admittance per bit with its pair term, and B's delay and lag at every X code."""
    x_codes = tuple(sorted(x_codes))
    k_codes = {code: _within(f"K at code {code}", (-_value(low, f"i(vz_bx{code})")).real, 0.2 * code, 5.0 * code)
               for code in x_codes}
    zero = z_terms(low, tone, 0)
    rise = {code: z_terms(low, tone, code) - zero for code in x_codes}
    # K per bit, and the Z admittance per bit and its pair term, where the codes fix them
    rows = np.array([[(code >> bit) & 1 for bit in range(4)] + [model.pair_product(code)] for code in x_codes], float)
    if np.linalg.matrix_rank(rows) == 5:
        k_bits = list(np.linalg.lstsq(rows[:, :4], [k_codes[code] for code in x_codes], rcond=None)[0])
        solved = np.linalg.lstsq(rows, np.array([rise[code] for code in x_codes]), rcond=None)[0]
        bits, z_pair = list(solved[:4]), solved[4]
    elif reference is not None:
        own = reference.dac
        scale = np.mean([k_codes[code] / model.k_of_code(own, code) for code in x_codes])
        k_bits = [value * scale for value in own.k_bits]
        bits = np.array([own.g_z_bits, own.c_z_bits, own.d_z_bits or (0.0,) * 4]).T
        shape = {code: sum(bits[bit] for bit in range(4) if (code >> bit) & 1) + np.array(own.z_pair) * model.pair_product(code)
                 for code in x_codes}
        # one scale each for the conductance, capacitance and s^2 term, by least squares over the codes
        scales = (sum(rise[code] * shape[code] for code in x_codes)
                  / np.maximum(sum(shape[code] ** 2 for code in x_codes), 1e-300))
        bits, z_pair = [row * scales for row in bits], np.array(own.z_pair) * scales
    else:
        raise BlockError(f"B was driven at codes {list(x_codes)} only, which fix no bit, and no reference gives them")
    # B's delay and lag at each driven code, so the model follows the off groups' gate load
    terms = [mirror_terms(-_value(low, f"i(vz_bx{code})"), -_value(tone, f"i(vz_bx{code})")) for code in x_codes]
    return model.Dac(k_bits=k_bits, g_z_bits=[float(value[0]) for value in bits], c_z_bits=[float(value[1]) for value in bits],
                     d_z_bits=tuple(float(value[2]) for value in bits), z_pair=tuple(float(value) for value in z_pair),
                     delay_codes=x_codes, delays=tuple(delay for _, delay in terms), lags=tuple(lag for lag, _ in terms))


def v1_v2_coupling(tone):
    return _within("V1 to V2 coupling", _value(tone, "i(vpb_n12)").imag / (2 * np.pi * REFERENCE_FREQUENCY), 0, 0.5e-12)


def banks_of(low, tone):
    """Both banks from a point's plots. V1 also carries xcv1, R1's end and the coupling to V2, and V2
    the coupling to V1."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    c_v1 = _within("xcv1", -_value(tone, "i(vpa_xcv1)").imag / omega, 0, 5e-12)
    end = _within("R1 end capacitance", -_value(tone, "i(vpa_nr1)").imag / omega, 0, 1e-12)
    coupling = v1_v2_coupling(tone)
    return fit_banks(low, tone, c_v1 + end + coupling, coupling)


def fit_banks(low, tone, v1_offset, v2_offset):
    """Both trim banks from the network runs at the bank codes; each offset is what that node carries besides its bank."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    banks = []
    for bank, offset in ((1, v1_offset), (2, v2_offset)):
        node = {code: _within(f"bank {bank} at trim {code}", -_value(tone, f"i(vpa_nc{bank}t{code})").imag / omega - offset,
                              1e-12, 30e-12) for code in BANK_CODES}
        bits = [_within(f"bank {bank} trim bit {bit}", node[1 << bit] - node[0], 0, 10e-12) for bit in range(5)]
        pair = {(low, high): node[(1 << low) | (1 << high)] - node[1 << low] - node[1 << high] + node[0]
                for low, high in itertools.combinations(range(5), 2)}
        coupling = tuple(sum(value for (low, high), value in pair.items() if (code >> low) & 1 and (code >> high) & 1)
                         for code in range(32))
        banks.append(model.Bank(node[0], bits, coupling))
    return tuple(banks)


def fit(op, low, tone, temp, banks=None, x_codes=X_CODES, reference=None):
    """Model parameters and the mirror units' gm/ID from the three plots of one block deck, with the trim
    banks fitted from the same plots or given as (bank1, bank2).

    Without every bit among x_codes, K per bit and the shape of B's Z admittance over the codes come
    from the reference parameters, scaled to this point's runs.
    """
    omega = 2 * np.pi * REFERENCE_FREQUENCY

    def conveyor(x_drive, z_drive, y_drive, c_end):
        # X drive: 1 A into X, so the X current leaving the block is -1 A
        r_x = _within("r_x", _value(low, f"v({x_drive})").real, 10, 1e4)
        # The Y current follows the X current, and through the 1 kOhm that holds Y it adds an
        # inductance to the X impedance that the filter's own nodes do not have.
        y_lead = _within("Y current against the X current", (_value(tone, f"i(vy_{x_drive[2:]})") / (1j * omega)).real,
                         -5e-9, 5e-9)
        gain_low = -_value(low, f"i(vz_{x_drive[2:]})")
        gain_tone = -_value(tone, f"i(vz_{x_drive[2:]})")
        gain = _within("mirror gain", gain_low.real, 0.2, 20)
        lag, delay = mirror_terms(gain_low, gain_tone)
        # Y drive of 1 V, X into a copy of the filter's resistor, whose far end current is i(vr)
        tag = y_drive
        resistor = (_value(low, f"v(x_{tag})") / _value(low, f"i(vr_{tag})")).real
        current_low = _value(low, f"i(vr_{tag})")
        follow = _within("follow", (_value(low, f"v(x_{tag})") + r_x * current_low).real, 0.8, 1.2)
        l_x = _within("X inductance", _value(tone, f"v({x_drive})").imag / omega - follow * HOLD_OHM * y_lead, -1e-5, 1e-5)
        lead = (_value(tone, f"i(vz_{tag})") / _value(tone, f"i(vr_{tag})")) / gain_tone
        c_x = lead.imag / (omega * resistor) - c_end
        # The X node's own RC is taken out of the follower's phase, and what is left is its delay
        load = 1 + (r_x + 1j * omega * l_x) * (1 / resistor + 1j * omega * (c_x + c_end))
        follow_delay = _within("follower delay", -np.angle(_value(tone, f"v(x_{tag})") * load) / omega, -5e-9, 5e-9)
        # Y admittance at the tone less the part that follows the X current into the resistor and its end
        x_current = _value(tone, f"v(x_{tag})") * (1 / resistor + 1j * omega * c_end)
        y_input = -_value(low, f"i(vy_{tag})"), -_value(tone, f"i(vy_{tag})") - 1j * omega * y_lead * x_current
        z_output = -_value(low, f"i(vz_{z_drive})"), -_value(tone, f"i(vz_{z_drive})")
        return model.Conveyor(r_x=r_x, l_x=l_x, y_lead=y_lead, follow=follow, follow_delay=follow_delay, gain=gain, delay=delay, lag=lag,
                              g_z=z_output[0].real, c_z=z_output[1].imag / omega,
                              d_z=(z_output[0].real - z_output[1].real) / omega ** 2,
                              g_y=y_input[0].real, c_y=_within("c_y", y_input[1].imag / omega, 0, 5e-12),
                              c_x=_within("c_x", c_x, -1e-12, 5e-12))

    passives = {}
    for name in PASSIVES + NETWORK_PARTS:
        driven = -_value(tone, f"i(vpa_{name})")
        passives[name] = _within(f"{name} capacitance", driven.imag / omega, 0, 5e-12)
    resistors, ends, high = {}, {}, {}
    for side in (1, 2):
        resistors[side] = _within(f"R{side} resistance", 1 / _value(low, f"i(vpb_nr{side})").real, 1e3, 1e6)
        ends[side] = _within(f"R{side} end capacitance", -_value(tone, f"i(vpa_nr{side})").imag / omega, 0, 1e-12)
        high[side] = _within(f"rhigh of R{side}", 1 / _value(low, f"i(vpb_xr{side}h)").real, 0, resistors[side])

    # xcx is held at V1 and driven at X_A: its far-end current is the part across R1, the rest loads X_A
    cross = _within("xcx across R1", _value(tone, "i(vpb_xcx)").imag / omega, 0, passives["xcx"] * 1.001)

    a = conveyor("x_ax", "az", "ay", ends[1])
    b = conveyor("x_bx4", "bz4", "by", 0.0)  # plain resistor, no end capacitance

    dac = fit_dac(low, tone, x_codes, reference)
    b.g_z, b.c_z, b.d_z = dac_zero(low, tone)

    c_v1 = _within("xcv1", passives["xcv1"], 0, 5e-12)
    coupling = v1_v2_coupling(tone)
    if banks is None:
        banks = banks_of(low, tone)

    stage_low, stage_tone = _value(low, "v(out_ob)"), _value(tone, "v(out_ob)")
    buffer = model.Buffer(gain=_within("buffer gain", abs(stage_low), 0.5, 1.5),
                          pole=_within("buffer pole", np.tan(-np.angle(stage_tone)) / omega, -1e-8, 1e-8),
                          g_y=-_value(low, "i(vy_ob)").real, c_y=-_value(tone, "i(vy_ob)").imag / omega)

    parameters = model.Parameters(
        conveyor_a=a, conveyor_b=b, dac=dac,
        bank1=banks[0], bank2=banks[1], buffer=buffer,
        r1=resistors[1], r2=resistors[2], r1_high=high[1], r2_high=high[2], c_r1=ends[1], c_r2=ends[2],
        c_v1=c_v1, c_lead_a=_within("xcl1", passives["xcl1"], 0, 5e-12), c_cross_a=cross, c_v1_v2=coupling,
        c_lead_b=_within("xcl2", passives["xcl2"], 0, 5e-12),
        c_wire_v1=passives["xwv1"] + passives["xwella"], c_wire_v2=passives["xwv2"] + passives["xwellb"],
        c_wire_xa=passives["xwxa"] + passives["xcx"] - cross, c_wire_xb=passives["xwxb"],
        temp=temp)

    gm_id = {}
    for polarity in ("p", "n"):
        current = _within(f"{polarity} unit current", abs(_value(op, f"unit_{polarity}_ids").real), 1e-6, 1e-3)
        gm_id[polarity] = _within(f"gm/ID of the {polarity} unit", abs(_value(op, f"unit_{polarity}_gm").real) / current, 1, 30)
    return parameters, gm_id


# KIT MISMATCH

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def _segment_sigma(section, sizes):
    """Relative local deviation of resistor segments in series, one kind, from the smm_ parameters of its kit model."""
    smm = {}
    for key in ("rsh", "w", "l"):
        found = re.search(rf"(?m)^\+\s*smm_{key}\s*=\s*([0-9.e-]+)", section)
        if not found:
            raise BlockError(f"the kit model lacks smm_{key}")
        smm[key] = float(found[1])
    squares = np.array([length / width for width, length in sizes])
    sigma = np.array([np.sqrt((smm["rsh"] / 100 / np.sqrt(width * length)) ** 2 + (smm["w"] / np.sqrt(length) / width) ** 2
                              + (smm["l"] / np.sqrt(width) / length) ** 2) for width, length in sizes])
    return float(np.sqrt(np.sum((sigma * squares) ** 2)) / np.sum(squares))


def kit_mismatch(units, segments, cap_areas):
    """Standard deviations of the local variations, from the kit's model files and A_VT, and the die-to-die
    deviations of the rhigh and rppd sheet resistances from its statistical library.

    segments holds the (width, length) of every segment of one resistor by kind, in um, and cap_areas the
    area of each capacitor in um^2.
    """
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    resistors = (folder / "resistors_mod.lib").read_text()
    statistics = (folder / "resistors_stat.lib").read_text()
    capacitors = (folder / "capacitors_mod_mismatch.lib").read_text()
    area = re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.e-]+)", capacitors)
    sigmas = re.search(r"(?m)^\.param\s+num_sigmas\s*=\s*([0-9.]+)", statistics)
    local, spread = {}, {}
    for kind in ("rppd", "rhigh"):
        section = re.search(rf"(?is)\.subckt\s+{kind}\b(.*?)\.ends", resistors)
        draw = re.search(rf"mc_rsh_{kind}\s*=\s*'gauss\(\s*rsh_{kind}_norm\s*,\s*([0-9.e-]+)\s*,\s*num_sigmas\s*\)'",
                         statistics)
        if not section or not draw or not sigmas:
            raise BlockError(f"the kit's {kind} parameters are not where they were in {folder}")
        local[kind] = _segment_sigma(section[1], segments[kind])
        spread[kind] = float(draw[1]) / float(sigmas[1])
    if not area:
        raise BlockError(f"the kit's cap_cmim mismatch parameter is not where it was in {folder}")
    c_sigma = {name: float(area[1]) / np.sqrt(value) for name, value in cap_areas.items()}
    ccii = ccii_unit_sizes()
    return model.Mismatch(
        vt_p_unit=A_VT["p"] / np.sqrt(np.prod(units["p"])), vt_n_unit=A_VT["n"] / np.sqrt(np.prod(units["n"])),
        vt_p_ccii=A_VT["p"] / np.sqrt(np.prod(ccii["p"])), vt_n_ccii=A_VT["n"] / np.sqrt(np.prod(ccii["n"])),
        r1=local["rppd"], r2=local["rppd"], c_fixed=c_sigma["fixed"], c_unit=c_sigma["unit"], c_v1=c_sigma["xcv1"],
        c_lead_a=c_sigma["xcl1"], r_high=local["rhigh"], die_high=spread["rhigh"], die_ppd=spread["rppd"])


def _size(parameters):
    found = {key: number(value) * 1e6 for key, value in re.findall(r"\b([wl])=(\S+)", parameters)}
    return found["w"], found["l"]


def network_sizes(text=None):
    """R1's segments by kind, and the areas of the fixed part and of one unit of the bank at V1 and of xcv1.

    R1's segments are the rppd and rhigh instances whose names begin with XR1; the fixed part is every
    cap_cmim from V1 to VSS but xcv1.
    """
    parts = cell_instances(NETWORK_CELL, NETWORK.read_text() if text is None else text)
    segments = {kind: [_size(parameters) for name, (_, model_name, parameters) in parts.items()
                       if name.startswith("xr1") and model_name.lower() == kind] for kind in ("rppd", "rhigh")}
    fixed = [np.prod(_size(parameters)) for name, (nodes, model_name, parameters) in parts.items()
             if model_name.lower() == "cap_cmim" and [node.lower() for node in nodes] == ["v1", "vss"] and name != "xcv1"]
    if not all(segments.values()) or not fixed or "xca0_0" not in parts or "xcv1" not in parts:
        raise BlockError(f"{NETWORK_CELL} lacks R1's rppd or rhigh segments, the fixed part at V1, XCA0_0 or XCv1")
    areas = {"fixed": float(np.sum(fixed)), "unit": float(np.prod(_size(parts["xca0_0"][2]))),
             "xcv1": float(np.prod(_size(parts["xcv1"][2])))}
    return segments, areas


# WHOLE FILTER

# Each AC run spans this factor either side of the model's f0, on the grid of the bandpass bench
SPAN = 2.5
GRID_START, GRID_STOP, GRID_DECADE = 200e3, 10e6, 400


def sweep_band(centre):
    """Start and stop of an AC run around centre, both points of the bandpass bench's grid."""
    if not np.isfinite(centre) or not GRID_START < centre < GRID_STOP:
        raise BlockError(f"no AC band of the bench's grid around {centre} Hz")
    steps = np.log10(np.array([centre / SPAN, centre * SPAN]) / GRID_START) * GRID_DECADE
    low, high = max(int(np.floor(steps[0])), 0), int(np.ceil(steps[1]))
    high = min(high, int(round(np.log10(GRID_STOP / GRID_START) * GRID_DECADE)))
    if high - low < 20:
        raise BlockError(f"the AC band around {centre / 1e6:.4g} MHz leaves the bench's grid")
    return GRID_START * 10 ** (low / GRID_DECADE), GRID_START * 10 ** (high / GRID_DECADE)


def filter_response(setup, runs, name, vdd=None, temp=None):
    """f0, Q and gain of VOUT over the source for each (code, trim, expected f0), one deck with a fresh
    operating point for each run, as the bandpass bench's fixture gives them."""
    body = spice.bench(runs[0][0], runs[0][1], signal="dc 0 ac 1")
    control = ["set filetype=binary"]
    for index, (code, trim, centre) in enumerate(runs):
        levels = [f"k{bit}_level={(code >> bit) & 1}" for bit in range(4)] + [f"t{bit}_level={(trim >> bit) & 1}" for bit in range(5)]
        start, stop = sweep_band(centre)
        # A reset for every run, because after alter alone ngspice can keep the previous code's solution
        # and settle on the false state with V2 near 1.0 V at slow_cold.
        control += [f"alterparam {level}" for level in levels]
        control += ["reset", f"ac dec {GRID_DECADE} {start:.9g} {stop:.9g}", f"write {name}{index}.raw v(vout) v(sig) v(mid)",
                    "setplot previous", f"write {name}{index}op.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm)"]
    setup.run(name, body + ".control\n" + "\n".join(control) + "\n.endc\n", vdd, temp)
    found = {}
    for index, (code, trim, _) in enumerate(runs):
        spice.check_operating_point(rawfile.read(setup.folder / f"{name}{index}op.raw")[0], f"{name} at code {code}, trim {trim}")
        plot = rawfile.read(setup.folder / f"{name}{index}.raw")[0]
        source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
        found[code, trim] = response.peak(rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "v(vout)") / source)
    return found


def filter_noise(setup, frequency):
    """Output noise density of the whole filter at code 4, trim 16, near f0, from .noise."""
    body = spice.bench(model.TRIM_CODE_K, TRIM_CODE, signal="dc 0 ac 1")
    # noise leaves its integrated plot current and the spectrum just before it; keepopinfo adds
    # operating-point plots and moves the noise plots' numbers, so they are never named
    control = ["set filetype=binary", "noise v(vout) vsig lin 21 {:.6g} {:.6g}".format(0.9 * frequency, 1.1 * frequency),
               "setplot previous", "write noise.raw onoise_spectrum"]
    setup.run("noise", body + ".control\n" + "\n".join(control) + "\n.endc\n")
    plot = rawfile.read(setup.folder / "noise.raw")[0]
    axis = rawfile.vector(plot, "frequency").real
    return float(np.interp(frequency, axis, np.abs(rawfile.vector(plot, "onoise_spectrum"))))


# REPORT

def _largest(values):
    """The entry of largest magnitude, with its sign; zero for none."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))]) if values.size else 0.0


def print_parameters(parameters, gm_id, suffix=""):
    p, a, b = parameters, parameters.conveyor_a, parameters.conveyor_b
    rows = {
        "rX_a_ohm": a.r_x, "rX_b_ohm": b.r_x, "r1_ohm": p.r1, "r2_ohm": p.r2, "r1_high_ohm": p.r1_high, "r2_high_ohm": p.r2_high,
        "follow_a": a.follow, "follow_b": b.follow, "follow_delay_a_ns": a.follow_delay * 1e9,
        "follow_delay_b_ns": b.follow_delay * 1e9, "k_a": a.gain,
        "k_bit0": p.dac.k_bits[0], "k_bit1": p.dac.k_bits[1], "k_bit2": p.dac.k_bits[2], "k_bit3": p.dac.k_bits[3],
        "k_code4": model.k_of_code(p.dac, 4), "k_code15": model.k_of_code(p.dac, 15),
        "delay_a_ns": model.phase_delay(a.delay, a.lag) * 1e9, "delay_b_ns": model.phase_delay(b.delay, b.lag) * 1e9,
        "lag_a_ns": a.lag * 1e9, "cx_cross_a_ff": p.c_cross_a * 1e15, "cv1_v2_ff": p.c_v1_v2 * 1e15,
        "lx_a_uh": a.l_x * 1e6, "lx_b_uh": b.l_x * 1e6, "y_lead_a_ns": a.y_lead * 1e9, "y_lead_b_ns": b.y_lead * 1e9,
        "rz_a_kohm": 1e-3 / a.g_z if a.g_z else float("inf"),
        "rz_b_code4_kohm": 1e-3 / float(np.real(model.z_admittance_b(p, 4, 0.0))),
        "rz_b_code15_kohm": 1e-3 / float(np.real(model.z_admittance_b(p, 15, 0.0))),
        "cz_a_ff": a.c_z * 1e15, "cz_b_code4_ff": float(np.imag(model.z_admittance_b(p, 4, 1j)) * 1e15),
        "cy_a_ff": a.c_y * 1e15, "cy_b_ff": b.c_y * 1e15, "cy_buffer_ff": p.buffer.c_y * 1e15,
        "cz_b_code15_ff": float(np.imag(model.z_admittance_b(p, 15, 1j)) * 1e15),
        "cz_b_pair_ff": p.dac.z_pair[1] * 1e15,
        "cx_a_ff": a.c_x * 1e15, "cx_b_ff": b.c_x * 1e15,
        "buffer_gain": p.buffer.gain, "buffer_pole_ns": p.buffer.pole * 1e9,
        "bank_fixed_pf": p.bank1.c_fixed * 1e12, "bank_lsb_ff": p.bank1.c_bits[0] * 1e15,
        "bank_trim16_pf": float(p.bank1.capacitance(TRIM_CODE)) * 1e12,
        "bank2_fixed_pf": p.bank2.c_fixed * 1e12, "bank2_lsb_ff": p.bank2.c_bits[0] * 1e15,
        "bank2_trim16_pf": float(p.bank2.capacitance(TRIM_CODE)) * 1e12,
        "bank_coupling_ff": _largest(p.bank1.coupling) * 1e15, "bank2_coupling_ff": _largest(p.bank2.coupling) * 1e15,
        "c1_node_pf": float(model.c1_node(p, TRIM_CODE)) * 1e12, "c2_node_pf": float(model.c2_node(p, TRIM_CODE)) * 1e12,
        "cv1_ff": p.c_v1 * 1e15, "cl1_ff": p.c_lead_a * 1e15, "cl2_ff": p.c_lead_b * 1e15,
        "gm_id_p_unit": gm_id["p"], "gm_id_n_unit": gm_id["n"],
    }
    for code in DELAY_CODES:
        delay, lag = model.delay_of_code(p.dac, code, b)
        rows[f"delay_b_k{code}_ns"] = model.phase_delay(delay, lag) * 1e9
        rows[f"lag_b_k{code}_ns"] = lag * 1e9
    for name, value in rows.items():
        print(f"{name}{suffix} = {value:.5g}")


def nominal_drift(nominal, points):
    """The nominal die's zero-phase crossing, the f0 step of one code there in per cent, and its lowest and
    highest drift over the codes at each point."""
    trim_point = nominal[points[0]]
    result = search.search(lambda trim: float(model.tone_phase_deg(trim_point, model.TRIM_CODE_K, trim)))
    code = min(result.code, search.TOP_CODE - 1)
    step = 100 * (model.peak(trim_point, model.TRIM_CODE_K, code)[0] / model.peak(trim_point, model.TRIM_CODE_K, code + 1)[0] - 1)
    f0 = [[model.peak(nominal[point], code_k, result.code)[0] for code_k in CODES] for point in points]
    values = model.drift(f0, CODES)
    return {"crossing": result.crossing, "step": step, "low": values.min(axis=1), "high": values.max(axis=1)}


def span_pct(values):
    """Highest over lowest of a set of positive figures, less one, in per cent."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"a span needs two or more positive figures, not {values.tolist()}")
    return 100 * (values.max() / values.min() - 1)


def temperature_sweep(setup, units, path):
    """f0 at every code against temperature at the corner's supply, after the tester's trim of the model."""
    nominal = fit(*run_blocks(setup, *TRIM_POINT, units, "sweep_trim"), TRIM_POINT[1])[0]
    banks = (nominal.bank1, nominal.bank2)
    trims, outside = model.trim_population(nominal, aim=search.AIM)
    lines = [f"# model f0 in MHz at {setup.name}, {setup.vdd:g} V, trim code {trims[0]} from the tester's search at "
             f"{TRIM_POINT[0]:g} V and {TRIM_POINT[1]:g} C" + (", crossing out of range" if outside else ""),
             "# written by python3 -m alktrim.modelbench --sweep; error against 0.97 MHz sqrt(code) in per cent",
             "temp_c " + " ".join(f"f0_k{code}" for code in CODES) + " worst_error_pct"]
    code4, worst_all = [], 0.0
    for index, temp in enumerate(SWEEP_TEMPERATURES):
        parameters = fit(*run_blocks(setup, setup.vdd, temp, units, f"sweep{index}", banks=False, x_codes=END_X_CODES),
                         temp, banks, END_X_CODES, nominal)[0]
        f0 = [model.peak(parameters, code, int(trims[0]))[0] for code in CODES]
        worst = max(100 * abs(value / (response.UNIT_F0 * np.sqrt(code)) - 1) for code, value in zip(CODES, f0))
        lines.append(f"{temp:g} " + " ".join(f"{value / 1e6:.5f}" for value in f0) + f" {worst:.3f}")
        print(lines[-1])
        code4.append(f0[CODES.index(model.TRIM_CODE_K)])
        worst_all = max(worst_all, worst)
    # a relative table path is taken in the corner's run folder, so corners run side by side keep their own
    (setup.folder / path).write_text("\n".join(lines) + "\n")
    print(f"sweep_trim_code = {int(trims[0])}")
    print(f"sweep_f0_k4_span_pct = {span_pct(code4):.4f}")
    print(f"sweep_worst_error_pct = {worst_all:.4f}")


def end_where(vdd, temp):
    return f"{vdd:g}v_{'m' if temp < 0 else ''}{abs(temp):g}c"


def with_end_offsets(f0, offsets):
    """The yield table f0 (points, codes, dies), trim point first, with each end divided by one plus the
    model's own error there against the trim point (model over transistors less one), so the ends drift
    as the transistors' do."""
    f0 = np.array(f0, float)
    offsets = np.asarray(offsets, float)
    if f0.ndim != 3 or offsets.shape != (f0.shape[0] - 1,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"{offsets.shape[0] if offsets.ndim else 0} end offsets do not fit a table of shape {f0.shape}")
    if np.any(offsets <= -1):
        raise ValueError(f"an end offset of {offsets.min()} would give a non-positive f0")
    f0[1:] /= (1 + offsets)[:, None, None]
    return f0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.where_arguments(parser)
    parser.add_argument("--dies", type=int, default=YIELD_DIES)
    parser.add_argument("--sweep", metavar="TABLE", help="write f0 against temperature to TABLE instead")
    args = parser.parse_args(argv)
    setup = spice.Setup(None if args.signoff else args.corner)
    started = time.monotonic()

    units = {"p": unit_size("alktrim_dac_parray", "pmos"), "n": unit_size("alktrim_dac_narray", "nmos")}
    if args.sweep:
        temperature_sweep(setup, units, args.sweep)
        return 0

    # BLOCK FITS AT THE CORNER
    # The banks come from the trim point's run and serve every point. The corner's own point drives B
    # at every X code, and every other point leans on it.
    own = (setup.vdd, setup.temp)
    if own == TRIM_POINT:
        fits = {own: fit(*run_blocks(setup, *own, units, "blocks"), setup.temp)}
        banks = (fits[own][0].bank1, fits[own][0].bank2)
    else:
        trim_plots = run_blocks(setup, *TRIM_POINT, units, "blocks0", x_codes=END_X_CODES)
        banks = banks_of(*trim_plots[1:])
        fits = {own: fit(*run_blocks(setup, *own, units, "blocks", banks=False), setup.temp, banks)}
        fits[TRIM_POINT] = fit(*trim_plots, TRIM_POINT[1], banks, END_X_CODES, fits[own][0])
    parameters, gm_id = fits[own]
    print_parameters(parameters, gm_id)

    # WHOLE FILTER, TRIM 16
    expected = {code: model.peak(parameters, code, TRIM_CODE) for code in COMPARE_CODES}
    table = filter_response(setup, [(code, TRIM_CODE, expected[code][0]) for code in COMPARE_CODES], "filter")
    for code in COMPARE_CODES:
        f0_model, q_model, gain_model = expected[code]
        f0, q, gain = table[code, TRIM_CODE]
        print(f"f0_k{code}_mhz = {f0 / 1e6:.5f}")
        print(f"f0_model_k{code}_mhz = {f0_model / 1e6:.5f}")
        print(f"q_k{code} = {q:.4f}")
        print(f"q_model_k{code} = {q_model:.4f}")
        print(f"gain_k{code} = {gain:.4f}")
        print(f"gain_model_k{code} = {gain_model:.4f}")
    f0_model = expected[model.TRIM_CODE_K][0]
    f0_transistors = table[model.TRIM_CODE_K, TRIM_CODE][0]
    print(f"f0_error_pct = {100 * abs(f0_model / f0_transistors - 1):.4f}")

    # NOISE ESTIMATE
    print("noise: an estimate, from .noise of the whole filter at code 4 and trim 16 and one fitted current at V2")
    measured = filter_noise(setup, f0_transistors)
    excess = model.excess_noise_current(parameters, model.TRIM_CODE_K, TRIM_CODE, f0_model, measured)
    print(f"noise_f0_nv_rthz = {measured * 1e9:.2f}")
    print(f"noise_passive_floor_nv_rthz = {model.passive_noise(parameters, model.TRIM_CODE_K, TRIM_CODE, f0_model) * 1e9:.2f}")
    print(f"noise_excess_v2_pa_rthz = {excess * 1e12:.3f}")
    print(f"noise_model_f0_nv_rthz = {model.output_noise(parameters, model.TRIM_CODE_K, TRIM_CODE, f0_model, excess) * 1e9:.2f}")

    # YIELD
    for index, point in enumerate([TRIM_POINT] + END_POINTS):
        if point not in fits:
            fits[point] = fit(*run_blocks(setup, *point, units, f"blocks{index}", banks=False, x_codes=END_X_CODES),
                              point[1], banks, END_X_CODES, parameters)
    segments, areas = network_sizes()
    areas["xcl1"] = float(np.prod(_size(top_parts(["xcl1"])["xcl1"][2])))
    mismatch = kit_mismatch(units, segments, areas)
    print(f"sigma_vt_p_unit_mv = {mismatch.vt_p_unit * 1e3:.4f}")
    print(f"sigma_vt_n_unit_mv = {mismatch.vt_n_unit * 1e3:.4f}")
    print(f"sigma_r_pct = {mismatch.r1 * 100:.4f}")
    print(f"sigma_r_high_pct = {mismatch.r_high * 100:.4f}")
    print(f"sigma_die_high_pct = {mismatch.die_high * 100:.4f}")
    print(f"sigma_die_ppd_pct = {mismatch.die_ppd * 100:.4f}")
    print(f"sigma_bank_unit_pct = {mismatch.c_unit * 100:.4f}")
    judged = [TRIM_POINT] + END_POINTS
    nominal = nominal_drift({point: fits[point][0] for point in judged}, judged)
    print(f"aim_crossing_code = {nominal['crossing']:.3f}")
    print(f"aim_step_pct = {nominal['step']:.4f}")
    print(f"aim_table_codes = {search.aim_at(nominal['crossing'], search.AIM):.3f}")
    for index, (vdd, temp) in enumerate(judged):
        where = end_where(vdd, temp)
        print(f"drift_low_{where}_pct = {nominal['low'][index]:.4f}")
        print(f"drift_high_{where}_pct = {nominal['high'][index]:.4f}")
    draws = model.draw(mismatch, args.dies, YIELD_SEED)
    dies = {point: model.population(fits[point][0], draws, fits[point][1]["p"], fits[point][1]["n"]) for point in fits}
    trims, outside = model.trim_population(dies[TRIM_POINT], aim=search.AIM)
    f0 = np.array([[model.population_f0(dies[point], fits[point][0], code, trims) for code in CODES] for point in judged])
    share, error = model.share_within(f0, CODES)
    # The aim that would centre this population's drift band, for the tester's table
    low, high = model.drift_band(f0, CODES)
    print(f"aim_band_low_pct = {low:.4f}")
    print(f"aim_band_high_pct = {high:.4f}")
    print(f"aim_centre_pct = {(low + high) / 2:.4f}")
    print(f"aim_codes = {(low + high) / 2 / nominal['step']:.3f}")
    # The same band at the trim point alone: the codes against code 4, mostly K mismatch
    low, high = model.drift_band(f0[:1], CODES)
    print(f"band_trim_point_low_pct = {low:.4f}")
    print(f"band_trim_point_high_pct = {high:.4f}")
    print(f"yield_dies = {args.dies}")
    print(f"yield_trim_code_low = {trims.min()}")
    print(f"yield_trim_code_high = {trims.max()}")
    print(f"yield_trim_out_of_range = {outside}")
    for index, (vdd, temp) in enumerate(judged):
        worst = error[index].max(axis=0)
        where = end_where(vdd, temp)
        print(f"yield_median_error_{where}_pct = {np.median(worst):.4f}")
        print(f"yield_share_{where}_pct = {100 * np.mean(worst <= model.LIMIT_PCT):.2f}")
    print(f"yield_worst_error_pct = {error.max():.4f}")
    print(f"yield_pct = {share:.2f}")

    # MODEL AGAINST TRANSISTORS AT THE ENDS
    # The nominal die at its own trim code, on transistors at the trim point and at each end. The
    # tester's trim takes out an offset common to every point, so the yield moves by the ends' offsets
    # against the trim point's.
    nominal_trim = int(model.trim_population(fits[TRIM_POINT][0], aim=search.AIM)[0][0])
    offsets = []
    for index, (vdd, temp) in enumerate(judged):
        f0_model = model.peak(fits[vdd, temp][0], model.TRIM_CODE_K, nominal_trim)[0]
        f0_end = filter_response(setup, [(model.TRIM_CODE_K, nominal_trim, f0_model)], f"end{index}", vdd, temp)[
            model.TRIM_CODE_K, nominal_trim][0]
        offsets.append(f0_model / f0_end - 1)
        print(f"end_f0_{end_where(vdd, temp)}_mhz = {f0_end / 1e6:.5f}")
        print(f"end_model_minus_transistors_{end_where(vdd, temp)}_pct = {100 * offsets[-1]:.4f}")
    print(f"end_trim_code = {nominal_trim}")
    print(f"end_error_pct = {100 * max(abs(value) for value in offsets[1:]):.4f}")
    drift_offsets = [(1 + value) / (1 + offsets[0]) - 1 for value in offsets[1:]]
    print(f"yield_end_offset_pct = {model.share_within(with_end_offsets(f0, drift_offsets), CODES)[0]:.2f}")
    print(f"model_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
