"""gm/ID tables of the hv devices at every corner, and the operating point of each device role in the filter."""

import argparse
import datetime
import itertools
import pathlib
import re
import sys

import numpy as np

from . import rawfile, spice

PROCESSES = {"tt": (3.3, "typ"), "ss": (3.0, "wcs"), "ff": (3.6, "bcs")}
TEMPERATURES = (-40, 27, 105)
LENGTHS = {"nmos": (0.45, 1.0, 2.0, 4.0), "pmos": (0.4, 1.0, 2.0, 4.0)}
TABLES = spice.ROOT / "build" / "gmid"
SWEEP_WIDTH = 10.0
SWEEP_VDS = 0.6

# ROLES: name, instance path below the top cell, polarity
ROLES = [
    ("CCII M1, translinear n diode", "xdut.xa.xin.xm1", "nmos"),
    ("CCII M2, translinear p diode", "xdut.xa.xin.xm2", "pmos"),
    ("CCII M3, translinear n output", "xdut.xa.xin.xm3", "nmos"),
    ("CCII M4, translinear p output", "xdut.xa.xin.xm4", "pmos"),
    ("DCCCII M3, translinear n output", "xdut.xb.xinput.xm3", "nmos"),
    ("DCCCII M4, translinear p output", "xdut.xb.xinput.xm4", "pmos"),
    ("Output stage M3", "xdut.xout.xm3", "nmos"),
    ("Output stage M4", "xdut.xout.xm4", "pmos"),
    ("I0 source unit", "xdut.xa.xin.xms1_0", "pmos"),
    ("I0 source cascode", "xdut.xa.xin.xms2_0", "pmos"),
    ("I0 sink unit", "xdut.xa.xin.xmk1_0", "nmos"),
    ("I0 sink cascode", "xdut.xa.xin.xmk2_0", "nmos"),
    ("Bias reference sink unit", "xdut.xbias.xmref1", "nmos"),
    ("DAC P mirror unit", "xdut.xb.xmirror.xparray.xmref1", "pmos"),
    ("DAC N mirror unit", "xdut.xb.xmirror.xnarray.xmref1", "nmos"),
    ("DAC P reference cascode", "xdut.xb.xmirror.xsteer.xmcasp_ref", "pmos"),
    ("DAC N reference cascode", "xdut.xb.xmirror.xsteer.xmcasn_ref", "nmos"),
    ("DAC P steering cascode, bit 2 to Z", "xdut.xb.xmirror.xsteer.xmcaspz2", "pmos"),
    ("DAC N steering cascode, bit 2 to Z", "xdut.xb.xmirror.xsteer.xmcasnz2", "nmos"),
    ("CCII P mirror unit", "xdut.xa.xmp1", "pmos"),
    ("CCII N mirror unit", "xdut.xa.xmn1", "nmos"),
    ("CCII P mirror cascode", "xdut.xa.xmp2", "pmos"),
    ("CCII N mirror cascode", "xdut.xa.xmn2", "nmos"),
    ("Trim switch, bit 4", "xdut.xnet.xmswa4", "nmos"),
    ("VCM follower", "xdut.xvcm.xmfol", "pmos"),
    ("VCM input pair", "xdut.xvcm.xmina", "pmos"),
]
RX_PAIRS = {"DCCCII": ("DCCCII M3, translinear n output", "DCCCII M4, translinear p output"),
            "CCII": ("CCII M3, translinear n output", "CCII M4, translinear p output")}


def points():
    for process, temperature in itertools.product(PROCESSES, TEMPERATURES):
        vdd, passive = PROCESSES[process]
        yield process, temperature, vdd, {"name": f"{process}_{temperature}", "process": process, "vdd": vdd,
                                         "temp": temperature, "res": passive, "cap": passive, "hbt": passive}


def _setup(entry, netlist=True):
    return spice.Setup(folder=TABLES / entry["name"], entry=entry, netlist=netlist)


def sweep():
    """DC sweeps of one 10 um device per polarity and length; tables of ID/W and gm/ID against VGS under build/."""
    for _, _, _, entry in points():
        setup = _setup(entry, netlist=False)
        lines, saves = [], []
        for polarity, lengths in LENGTHS.items():
            sign = 1 if polarity == "nmos" else -1
            for index, length in enumerate(lengths):
                tag = f"{polarity[0]}{index}"
                lines += [f"Vd{tag} d{tag} 0 {sign * SWEEP_VDS}", f"Eg{tag} g{tag} 0 gate 0 {sign}",
                          f"x{tag} d{tag} g{tag} 0 0 sg13_hv_{polarity} w={SWEEP_WIDTH}u l={length}u "
                          f"as={SWEEP_WIDTH * 0.48:g}p ad={SWEEP_WIDTH * 0.48:g}p ps={2 * (SWEEP_WIDTH + 0.48):g}u pd={2 * (SWEEP_WIDTH + 0.48):g}u"]
                saves += [f"@n.x{tag}.nsg13_hv_{polarity}[ids]", f"@n.x{tag}.nsg13_hv_{polarity}[gm]", f"@n.x{tag}.nsg13_hv_{polarity}[vdss]"]
        body = "Vgate gate 0 0\n" + "\n".join(lines) + "\n.control\nsave " + " ".join(saves)
        body += "\ndc vgate 0.2 1.8 0.01\nwrite sweep.raw\n.endc\n"
        setup.run("sweep", body, entry["vdd"], entry["temp"])
        plot = rawfile.read(setup.folder / "sweep.raw")[0]
        columns, header = [rawfile.vector(plot, "v(v-sweep)")], ["vgs"]
        for polarity, lengths in LENGTHS.items():
            for index, length in enumerate(lengths):
                tag = f"{polarity[0]}{index}"
                current = np.abs(rawfile.vector(plot, f"i(@n.x{tag}.nsg13_hv_{polarity}[ids])"))
                gm = np.abs(rawfile.vector(plot, f"@n.x{tag}.nsg13_hv_{polarity}[gm]"))
                vdsat = np.abs(rawfile.vector(plot, f"v(@n.x{tag}.nsg13_hv_{polarity}[vdss])"))
                columns += [current / SWEEP_WIDTH, gm / np.maximum(current, 1e-30), vdsat]
                header += [f"{polarity}_l{length:g}_id_per_um", f"{polarity}_l{length:g}_gm_id", f"{polarity}_l{length:g}_vdsat"]
        np.savetxt(TABLES / f"{entry['name']}.csv", np.column_stack(columns), delimiter=",", header=",".join(header), comments="")
        print(f"{entry['name']}: {len(columns[0])} points into {TABLES / (entry['name'] + '.csv')}", file=sys.stderr)


def square_law_kp(entry, polarity, length=2.0):
    """mu Cox from the 2 um table, fitted to sqrt(ID) over VGS - VT of 0.3 V to 0.8 V, as hand analysis takes it."""
    table = np.genfromtxt(TABLES / f"{entry['name']}.csv", delimiter=",", names=True)
    vgs, current = table["vgs"], table[f"{polarity}_l{length:g}_id_per_um"] * SWEEP_WIDTH
    root = np.sqrt(current)
    slope = np.gradient(root, vgs)
    top = int(np.argmax(slope))
    threshold = vgs[top] - root[top] / slope[top]
    chosen = (vgs > threshold + 0.3) & (vgs < threshold + 0.8)
    fit = np.polyfit(vgs[chosen], root[chosen], 1)
    return 2 * fit[0] ** 2 / (SWEEP_WIDTH / length)


def operating_points(entry):
    """The whole filter at code 4 and trim 16, VIN at VCM: ids, gm, vgs and vdss of every role device."""
    setup = _setup(entry)
    names = [f"@n.{path}.nsg13_hv_{kind}[{item}]" for _, path, kind in ROLES for item in ("ids", "gm", "vgs", "vds", "vdss")]
    body = spice.bench(4, 16) + ".control\nop\nprint " + " ".join(names) + "\n.endc\n"
    log = setup.run("op", body, entry["vdd"], entry["temp"])
    values = {}
    for name in names:
        found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not found:
            raise SystemExit(f"{entry['name']}: the operating point lacks {name}")
        values[name] = float(found[1])
    return values


def rx_bench(entry):
    """bench/rx.sp run at one point: the X resistance of each conveyor from an AC run at 1 kHz."""
    setup = _setup(entry, netlist=False)
    lines = (spice.ROOT / "bench" / "rx.sp").read_text().split("\n")[1:]
    body = "\n".join(line.replace("../spice/", f"{spice.ROOT}/spice/") for line in lines
                     if not re.match(r"(?i)\s*(\.param\s+vdd\s*=|\.end\s*$)", line))
    log = setup.run("rx", body, entry["vdd"], entry["temp"])
    found = dict(re.findall(r"(?m)^rx_([ab])_ohm = (\S+)", log))
    if set(found) != {"a", "b"}:
        raise SystemExit(f"{entry['name']}: the rx bench printed {found}, not both conveyors")
    return {"CCII": float(found["a"]), "DCCCII": float(found["b"])}


def geometry():
    """W and L of each role, read from the block netlists."""
    found = {}
    text = "\n".join(path.read_text() for path in (spice.ROOT / "spice").glob("*.spice"))
    subcircuits = dict(re.findall(r"(?ims)^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends", text))
    top = "alktrimbandpass"
    for role, path, _ in ROLES:
        cell, parts = top, path.split(".")[1:]
        for part in parts[:-1]:
            line = re.search(rf"(?im)^{re.escape(part)}\s+([^;\n]*)", subcircuits[cell])[1]
            cell = [word for word in line.split() if "=" not in word][-1]
        line = re.search(rf"(?im)^{re.escape(parts[-1])}\s+([^;\n]*)", subcircuits[cell])[1]
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        found[role] = (sizes["w"], sizes["l"], sizes.get("ng", "1"), sizes.get("m", "1"))
    return found


def report():
    entries = [entry for _, _, _, entry in points()]
    table = {entry["name"]: operating_points(entry) for entry in entries}
    sizes = geometry()
    lines = [".. Generated by `make sizing` (python3 -m alktrim.gmid sweep, then report); do not edit.", "",
             "Sizing by gm/ID at every corner", "===============================", "",
             "Each device role of the filter is listed with its drawn size and its operating point in the whole",
             "filter (code 4, trim 16, VIN at VCM) at three processes and three temperatures. The supply follows",
             "the process as the corner table does: 3.3 V at tt, 3.0 V at ss, 3.6 V at ff, with the passives at",
             "typ, wcs and bcs. Schematic netlists, transistors, ngspice. The margin is VDS - VDSAT, the headroom",
             "left to a device that must stay in saturation; switches and diodes need none. The gm/ID tables of",
             "the single devices stay under build/gmid/ and are not committed.", ""]
    for role, path, kind in ROLES:
        width, length, fingers, multiplier = sizes[role]
        lines += [role, "-" * len(role), "", f"``{path}``, sg13_hv_{kind}, W = {width}, L = {length}, ng = {fingers}, m = {multiplier}.", "",
                  ".. csv-table::", '   :header: "point", "ID (uA)", "gm/ID (1/V)", "VGS (V)", "VDS (V)", "VDSAT (V)", "margin (V)"', ""]
        for entry in entries:
            values = table[entry["name"]]
            current, gm, vgs, vds, vdsat = (values[f"@n.{path}.nsg13_hv_{kind}[{item}]"] for item in ("ids", "gm", "vgs", "vds", "vdss"))
            lines.append(f'   "{entry["process"]}, {entry["temp"]} C, {entry["vdd"]:g} V", {abs(current) * 1e6:.2f}, '
                         f"{gm / max(abs(current), 1e-30):.2f}, {abs(vgs):.3f}, {abs(vds):.3f}, {abs(vdsat):.3f}, {abs(vds) - abs(vdsat):+.3f}")
        lines.append("")
    lines += _rx_section(entries, table, sizes)
    print("\n".join(lines))


def _rx_section(entries, table, sizes):
    """rX = 1/(gm3 + gm4) of each conveyor: from the simulated operating point, and by the square law."""
    pairs = list(RX_PAIRS.items())
    lines = ["X resistance", "------------", "",
             "The rx bench (bench/rx.sp, AC at 1 kHz into X with Y and Z held) gives the X resistance of each",
             "conveyor. Beside it stand 1/(gm3 + gm4) of the output pair, with gm from the operating point, and the",
             "square-law prediction, which takes mu Cox from a fit of sqrt(ID) on the 2 um sweep and the drawn W/L",
             "with the simulated current, as a hand calculation would.", "",
             ".. csv-table::", '   :header: "point", "conveyor", "rx bench (Ohm)", "1/(gm3 + gm4) (Ohm)", "square law (Ohm)"', ""]
    for entry in entries:
        bench = rx_bench(entry)
        for name, roles in pairs:
            simulated, square = 0.0, 0.0
            for role in roles:
                path, kind = next((p, k) for r, p, k in ROLES if r == role)
                values = table[entry["name"]]
                current = abs(values[f"@n.{path}.nsg13_hv_{kind}[ids]"])
                simulated += values[f"@n.{path}.nsg13_hv_{kind}[gm]"]
                width, length, _, multiplier = sizes[role]
                ratio = _um(width) * float(multiplier) / _um(length)
                square += np.sqrt(2 * square_law_kp(entry, kind) * ratio * current)
            lines.append(f'   "{entry["process"]}, {entry["temp"]} C", {name}, {bench[name]:.0f}, {1 / simulated:.0f}, {1 / square:.0f}')
    return lines + [""]


def _um(word):
    scale = {"u": 1.0, "n": 1e-3}
    match = re.fullmatch(r"([\d.]+)([un]?)", word)
    return float(match[1]) * scale.get(match[2], 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["sweep", "report"])
    args = parser.parse_args(argv)
    sweep() if args.step == "sweep" else report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
