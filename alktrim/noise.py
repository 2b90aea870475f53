"""Output noise estimates of the filter from .noise: spot at f0, band total, input-referred, and attribution by part."""

import concurrent.futures
import os
import pathlib
import re
import sys
import textwrap

import numpy as np

from . import rawfile, response, spice

BAND = (1e5, 20e6)
TOTAL_AGREEMENT = 0.02
BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


# SPECTRUM ARITHMETIC

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, float).real
    density = np.asarray(density, float).real
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("the spectrum needs two or more points and one density per frequency")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise NoiseError("the spectrum holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a noise density is zero or negative")
    return frequency, density


def spot(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes between the two neighbouring points."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:.6g} Hz lies outside the spectrum ({frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS over [low, high] of a density in units per root hertz.

    The power density is taken as a power law between neighbouring points, so a flat density and a
    1/f power density both integrate exactly.
    """
    frequency, density = _spectrum(frequency, density)
    slack = 1e-9 * high
    if not (low < high and frequency[0] <= low + slack and frequency[-1] >= high - slack):
        raise NoiseError(f"the spectrum ({frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz) "
                         f"does not cover the band {low:.6g} Hz to {high:.6g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([spot(frequency, density, edge) for edge in edges]) ** 2
    start, stop, p_start, p_stop = edges[:-1], edges[1:], power[:-1], power[1:]
    ratio = stop / start
    slope = np.log(p_stop / p_start) / np.log(ratio)
    near_one_over_f = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_one_over_f, 0.0, slope + 1)
    pieces = np.where(near_one_over_f, p_start * start * np.log(ratio),
                      p_start * start * np.expm1(exponent * np.log(ratio)) / np.where(near_one_over_f, 1.0, exponent))
    return float(np.sqrt(np.sum(pieces)))


def thermal_density(resistance, temp_c):
    """sqrt(4 k T R), the open-circuit noise of a resistor, in V/rtHz."""
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance))


# BENCH FIGURES

def noise_curve(path):
    plot = rawfile.read(path)[0]
    return rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "onoise_spectrum").real


def ngspice_total(path):
    """onoise_total that ngspice integrated over the same sweep."""
    plot = rawfile.read(path)[0]
    for name in ("onoise_total", "v(onoise_total)"):
        if name in plot["vectors"]:
            return float(abs(plot["vectors"][name][0]))
    raise NoiseError(f"{path}: no onoise_total in plot '{plot['name']}'")


def figures(response_plot, output, source_plus, source_minus, noise_path, total_path):
    """f0 and gain from the AC run, then spot and band noise at the output and referred to the input."""
    drive = rawfile.vector(response_plot, source_plus) - rawfile.vector(response_plot, source_minus)
    f0, _, gain = response.peak(rawfile.vector(response_plot, "frequency").real,
                                rawfile.vector(response_plot, output) / drive)
    frequency, density = noise_curve(noise_path)
    band = integrated(frequency, density)
    sweep, reference = integrated(frequency, density, frequency[0], frequency[-1]), ngspice_total(total_path)
    if not abs(sweep / reference - 1) <= TOTAL_AGREEMENT:
        raise NoiseError(f"{noise_path}: {sweep:.4g} V over the sweep against {reference:.4g} V from ngspice")
    output_spot = spot(frequency, density, f0)
    return {"f0": f0, "gain": gain, "spot": output_spot, "band": band,
            "input_spot": output_spot / gain, "input_band": band / gain}


def post(folder):
    operating_point = rawfile.read(folder / "op.raw")[0]
    spice.check_operating_point(operating_point, "noise bench")
    ac = rawfile.read(folder / "response.raw")[0]
    macro = figures(ac, "v(vout)", "v(sig)", "v(mid)", folder / "noise.raw", folder / "noise_total.raw")
    ideal = figures(ac, "v(v2i)", "v(sigi)", "v(vcmi)", folder / "ideal_noise.raw", folder / "ideal_noise_total.raw")
    print(f"noise_f0_mhz = {macro['f0'] / 1e6:.5f}")
    print(f"noise_gain_f0 = {macro['gain']:.4f}")
    print(f"out_noise_f0_est_nv_rthz = {macro['spot'] * 1e9:.2f}")
    print(f"out_noise_band_est_uvrms = {macro['band'] * 1e6:.2f}")
    print(f"in_noise_f0_est_nv_rthz = {macro['input_spot'] * 1e9:.2f}")
    print(f"in_noise_band_est_uvrms = {macro['input_band'] * 1e6:.2f}")
    print(f"ideal_f0_mhz = {ideal['f0'] / 1e6:.5f}")
    print(f"ideal_out_noise_f0_est_nv_rthz = {ideal['spot'] * 1e9:.2f}")
    print(f"ideal_out_noise_band_est_uvrms = {ideal['band'] * 1e6:.2f}")
    print(f"noise_over_ideal_f0_db = {20 * np.log10(macro['spot'] / ideal['spot']):.2f}")


# ATTRIBUTION
# Each part is made noiseless in a copy of the schematic netlists under build/noise_attribution, and
# the totals are compared. The per-device entries of .noise are not used, because with the kit's OSDI
# devices they can add up to several times the total.

ATTRIBUTION_FOLDER = spice.ROOT / "build" / "noise_attribution"
ATTRIBUTION_DOC = spice.ROOT / "doc" / "noise_attribution.rst"
NETLISTS = spice.LEAVES + spice.PARENTS
QUIET_PARAMETERS = ("fnto", "nfalw", "nfblw", "nfclw", "fntedgeo", "nfaedgelw", "nfbedgelw", "nfcedgelw")
PARASITIC_RESISTANCES = ("rshg", "rgo", "rbulko", "rwello", "rjunso", "rjundo")
INSTANCE = re.compile(r"(?i)^(x\S+)\s+(.*?)\s+(rppd|sg13_hv_nmos|sg13_hv_pmos)\b(.*?)(\s*;.*)?$")
WORKERS = 2


def quiet_library(folder):
    """Quiet copies of the kit's devices, written to folder/quiet.lib.

    The kit defines its PSP and r3_cmc models inside each device subcircuit, so each copy takes the
    kit's subcircuit and model text, renames both, and turns the noise off. rppd_quiet has sw_noise=0,
    which leaves its resistance, capacitance and temperature law as they are. sg13_hv_nmos_quiet and
    sg13_hv_pmos_quiet have their thermal and flicker coefficients at zero and, because PSP has no
    noise switch for them, their gate, bulk, well and junction resistances at zero as well. The
    _channel copies keep those resistances and their noise, for the check of how much they make.
    """
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    devices = (models / "sg13g2_moshv_mod.lib").read_text()
    subcircuits = re.findall(r"(?ims)^\.subckt\s+sg13_hv_[np]mos\b.*?^\.ends\b", devices)
    resistor = re.findall(r"(?ims)^\.subckt\s+rppd\b.*?^\.ends\s+rppd\b", (models / "resistors_mod.lib").read_text())
    if len(subcircuits) != 2 or len(resistor) != 1 or "+sw_mman=0" not in resistor[0]:
        raise NoiseError("the kit's hv MOS or rppd subcircuits are not where they were expected")
    parts = ["* Generated by python3 -m alktrim.noise attribution from the kit's device files"]
    for suffix, names in (("quiet", QUIET_PARAMETERS + PARASITIC_RESISTANCES), ("channel", QUIET_PARAMETERS)):
        parameters = (models / "sg13g2_moshv_parm.lib").read_text()
        parameters = re.sub(r"(?i)sg13g2_hv_(n|p)mos_psp", rf"sg13g2_hv_\1mos_{suffix}_psp", parameters)
        parameters, count = re.subn(rf"(?i)\b({'|'.join(names)})(\s*=\s*)('[^']*'|\S+)", r"\g<1>\g<2>0.0", parameters)
        if count != 4 * len(names):
            raise NoiseError(f"found {count} of the parameters {names} in the kit's hv model cards, expected {4 * len(names)}")
        (folder / f"{suffix}_moshv_parm.lib").write_text(parameters)
        text = "\n\n".join(subcircuits)
        text = re.sub(r"(?im)^(\.subckt\s+sg13_hv_[np]mos)\b", rf"\1_{suffix}", text)
        text = re.sub(r"(?i)sg13g2_hv_(n|p)mos_psp", rf"sg13g2_hv_\1mos_{suffix}_psp", text)
        parts.append(re.sub(r"(?im)^\.include\s+sg13g2_moshv_parm\.lib", f'.include "{folder / f"{suffix}_moshv_parm.lib"}"', text))
    quiet_resistor = resistor[0].replace("+sw_mman=0", "+sw_mman=0\n+sw_noise=0")
    quiet_resistor = re.sub(r"(?i)\bres_rppd\b", "res_rppd_quiet", quiet_resistor)
    parts.append(re.sub(r"(?im)^(\.subckt\s+rppd|\.ends\s+rppd)\b", r"\1_quiet", quiet_resistor))
    (folder / "quiet.lib").write_text("\n\n".join(parts) + "\n")


def rppd_values(setup, netlists):
    """Resistance of every rppd geometry in the netlists, at the corner, from an operating point with 10 mV across."""
    geometries = sorted({_geometry(_expanded(match[4], text)) for text in netlists.values()
                         for match in map(INSTANCE.match, text.split("\n")) if match and match[3].lower() == "rppd"})
    lines = []
    for index, (width, length) in enumerate(geometries):
        lines += [f"Vtop{index} top{index} 0 1.66", f"Vbottom{index} bottom{index} 0 1.65",
                  f"xr{index} top{index} bottom{index} 0 rppd w={width} l={length}"]
    lines += [".control", "op"] + [f"print 0.01/abs(i(vtop{index}))" for index in range(len(geometries))] + [".endc"]
    log = setup.run("rppd_values", "\n".join(lines))
    found = [float(value) for value in re.findall(r"(?m)^0\.01/abs\(i\(vtop\d+\)\)\s*=\s*(\S+)", log)]
    if len(found) != len(geometries) or not all(10 < value < 1e8 for value in found):
        raise NoiseError(f"rppd values not read: {found} for {geometries}")
    return dict(zip(geometries, found))


def _expanded(parameters, text):
    """Sizes written as {name}, with the names set in .param lines of the same netlist."""
    known = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    return re.sub(r"\{(\w+)\}", lambda match: known.get(match[1], match[0]), parameters)


def _geometry(parameters):
    found = dict(re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", parameters))
    return found["w"].lower(), found["l"].lower()


def silence(netlists, file, pattern, values, subckt=None, method="quiet"):
    """Every rppd or hv MOS whose instance name fully matches pattern, in file or one subcircuit of it, made noiseless.

    With method "quiet" each becomes its quiet kit copy, and with "channel" a MOS keeps the noise of
    its parasitic resistances. With "plain" an rppd becomes a plain resistor of the same value with
    noisy=0, and with "plain_noisy" the same resistor with its noise kept. Both plain methods leave
    every MOS alone.
    """
    lines, inside, count = netlists[file].split("\n"), subckt is None, 0
    for number, line in enumerate(lines):
        if subckt is not None and re.match(rf"(?i)^\.subckt\s+{subckt}\b", line):
            inside = True
        elif subckt is not None and re.match(r"(?i)^\.ends\b", line):
            inside = False
        match = INSTANCE.match(line)
        if not (inside and match and re.fullmatch(pattern, match[1], re.IGNORECASE)):
            continue
        if method == "quiet" or (method == "channel" and match[3].lower() == "rppd"):
            lines[number] = f"{match[1]} {match[2]} {match[3]}_quiet{match[4]}"
        elif method == "channel":
            lines[number] = f"{match[1]} {match[2]} {match[3]}_channel{match[4]}"
        elif match[3].lower() == "rppd":
            top, bottom = match[2].split()[:2]
            geometry = _geometry(_expanded(match[4], netlists[file]))
            lines[number] = f"R{match[1]} {top} {bottom} {values[geometry]:.7g} noisy={int(method == 'plain_noisy')}"
        else:
            continue
        count += 1
    if count == 0:
        raise NoiseError(f"no part matches {pattern} in {file}{f' ({subckt})' if subckt else ''}")
    netlists[file] = "\n".join(lines)


def fork(netlists, subckt, new_name, file, instance):
    """A copy of tl_input or another leaf under a new name, used by one instance only, so one stage can be silenced."""
    source = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?^\.ends\b[^\n]*", netlists[subckt])[0]
    copy = re.sub(rf"(?i)^\.subckt\s+{subckt}\b", f".subckt {new_name}", source)
    netlists[subckt] += "\n" + re.sub(rf"(?i)^\.ends\s+{subckt}\b", f".ends {new_name}", copy, flags=re.M) + "\n"
    text, count = re.subn(rf"(?im)^({instance}\s.*\s){subckt}\b", rf"\g<1>{new_name}", netlists[file])
    if count != 1:
        raise NoiseError(f"instance {instance} of {subckt} not found once in {file}")
    netlists[file] = text


def _every_part(netlists, values, method="quiet"):
    for file in NETLISTS:
        kinds = {match[3].lower() for match in map(INSTANCE.match, netlists[file].split("\n")) if match}
        if "rppd" in kinds or (kinds and method in ("quiet", "channel")):
            silence(netlists, file, r"x\S*", values, method=method)


# Key, row label, and the edits that make the part noiseless. The DCCCII's input stage is xb.Xinput,
# the CCII's xa.XIN and the output buffer xout, three instances of one tl_input, so each is forked
# before its devices are silenced. In tl_input, XM1 to XM4 form the translinear loop and every
# other MOS belongs to the I0 source, sink, replica or gate bias.
PARTS = [
    ("r1", "R1's rppd segments (20 kOhm, its rhigh left noisy)", lambda n, v: silence(n, "alktrim_rc_network", r"XR1s\d", v)),
    ("r2", "R2's rppd segments (20 kOhm, its rhigh left noisy)", lambda n, v: silence(n, "alktrim_rc_network", r"XR2s\d", v)),
    ("lag", "CCII gate-lag resistors XRgp, XRgn (rppd, 5 kOhm each)", lambda n, v: silence(n, "alktrim_ccii", "XRg[pn]", v)),
    ("lag_p", "of which XRgp alone", lambda n, v: silence(n, "alktrim_ccii", "XRgp", v)),
    ("lag_n", "of which XRgn alone", lambda n, v: silence(n, "alktrim_ccii", "XRgn", v)),
    ("b_loop", "DCCCII translinear loop M1 to M4", lambda n, v: (
        fork(n, "alktrim_tl_input", "alktrim_tl_input_b", "alktrim_dcccii", "Xinput"), silence(n, "alktrim_tl_input", "XM[1-4]", v, "alktrim_tl_input_b"))),
    ("b_i0", "DCCCII I0 source, sink and gate bias", lambda n, v: (
        fork(n, "alktrim_tl_input", "alktrim_tl_input_b", "alktrim_dcccii", "Xinput"), silence(n, "alktrim_tl_input", "XM[A-Z].*", v, "alktrim_tl_input_b"))),
    ("arrays", "mirror arrays dac_parray and dac_narray", lambda n, v: (
        silence(n, "alktrim_dac_parray", r"x\S*", v), silence(n, "alktrim_dac_narray", r"x\S*", v))),
    ("references", "of which the reference units of both arrays (XMref1, XMref2 of each)", lambda n, v: (
        silence(n, "alktrim_dac_parray", r"XMref\d", v), silence(n, "alktrim_dac_narray", r"XMref\d", v))),
    ("steer", "DAC cascodes, steering, code inverters and cascode bias", lambda n, v: silence(n, "alktrim_dac_steer", "XM.*", v)),
    ("cancel", "DAC ripple-cancelling resistor XRcancel (rppd, 235 kOhm)", lambda n, v: silence(n, "alktrim_dac_steer", "XRcancel", v)),
    ("a_loop", "CCII translinear loop M1 to M4", lambda n, v: (
        fork(n, "alktrim_tl_input", "alktrim_tl_input_a", "alktrim_ccii", "XIN"), silence(n, "alktrim_tl_input", "XM[1-4]", v, "alktrim_tl_input_a"))),
    ("a_i0", "CCII I0 source, sink and gate bias", lambda n, v: (
        fork(n, "alktrim_tl_input", "alktrim_tl_input_a", "alktrim_ccii", "XIN"), silence(n, "alktrim_tl_input", "XM[A-Z].*", v, "alktrim_tl_input_a"))),
    ("a_mirrors", "CCII output mirrors and their cascode bias", lambda n, v: silence(n, "alktrim_ccii", r"XM[PNB]\d", v)),
    ("buffer", "output buffer (its tl_input, cascode and cascode gate filter)", lambda n, v: (
        fork(n, "alktrim_tl_input", "alktrim_tl_input_out", "alktrimbandpass", "xout"), silence(n, "alktrim_tl_input", "XM.*", v, "alktrim_tl_input_out"),
        silence(n, "alktrimbandpass", "xmco|xrco", v))),
    ("advance", "X_B phase-advance capacitor xcl2 (MOS)", lambda n, v: silence(n, "alktrimbandpass", "xcl2", v)),
    ("banks", "trim bank switches and keepers", lambda n, v: silence(n, "alktrim_rc_network", "XM.*", v)),
    ("bias", "bias block (MOS and rppd)", lambda n, v: silence(n, "alktrim_bias", r"x\S*", v)),
    ("vcm", "VCM block (MOS and rppd)", lambda n, v: silence(n, "alktrim_vcm", r"x\S*", v)),
]
SUBSETS = {"lag_p", "lag_n", "references"}
SOURCE_ROW = ("source", "bench source resistor, 1 kOhm (not part of the macro)")
CHECKS = [
    ("plain_r", "the rppd segments of R1 and R2 as plain resistors of the same value with noisy=0",
     lambda n, v: silence(n, "alktrim_rc_network", r"XR[12]s\d", v, method="plain"), False),
    ("plain", "every rppd a plain resistor of the same value with its noise kept",
     lambda n, v: _every_part(n, v, method="plain_noisy"), False),
    ("channel", "every rppd noiseless and every MOS with only its channel noise off, source resistor noiseless",
     lambda n, v: _every_part(n, v, method="channel"), True),
    ("silent", "every MOS and rppd of the macro and the source resistor noiseless", _every_part, True),
]


def _deck(key, netlists, folder, quiet_source=False):
    (folder / key).mkdir(parents=True, exist_ok=True)
    for file, text in netlists.items():
        (folder / key / f"{file}.spice").write_text(text)
    fixture = spice.bench(4, 16, signal="dc 0 ac 1")
    if quiet_source:
        fixture = fixture.replace("Rsource sig vin 1k", "Rsource sig vin 1k noisy=0")
    includes = [f'.include "{folder / "quiet.lib"}"'] + [f'.include "{folder / key / file}.spice"' for file in NETLISTS]
    # keepopinfo leaves each analysis' operating point in a plot of its own, so plots are taken by order
    control = [".control", "set num_threads=1", "set filetype=binary",
               "ac dec 400 200k 10meg", f"write {key}_response.raw v(vout) v(sig) v(mid)",
               "setplot previous", f"write {key}_op.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm)",
               "noise v(vout) Vsig dec 100 100k 21meg", f"write {key}_noise_total.raw onoise_total inoise_total",
               "setplot previous", f"write {key}_noise.raw onoise_spectrum inoise_spectrum", ".endc"]
    return "\n".join(includes) + "\n" + fixture + "\n".join(control)


def _run(setup, key, netlists, quiet_source=False):
    setup.run(key, _deck(key, netlists, setup.folder, quiet_source))
    folder = setup.folder
    spice.check_operating_point(rawfile.read(folder / f"{key}_op.raw")[0], f"noise attribution, {key}")
    return figures(rawfile.read(folder / f"{key}_response.raw")[0], "v(vout)", "v(sig)", "v(mid)",
                   folder / f"{key}_noise.raw", folder / f"{key}_noise_total.raw") | {"key": key}


def share(total, without):
    """The part's own noise, sqrt(total^2 - without^2); None where removing it did not lower the total."""
    difference = total * total - without * without
    return float(np.sqrt(difference)) if difference > 0 else None


def attribution(corner="tt"):
    setup = spice.Setup(corner, ATTRIBUTION_FOLDER, netlist=False)
    quiet_library(setup.folder)
    original = {file: (spice.ROOT / "spice" / f"{file}.spice").read_text() for file in NETLISTS}
    values = rppd_values(setup, original)

    jobs = {"base": (dict(original), False)}
    for key, _, edit, *rest in PARTS + CHECKS:
        netlists = dict(original)
        edit(netlists, values)
        jobs[key] = (netlists, bool(rest and rest[0]))
    jobs["source"] = (dict(original), True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(jobs, pool.map(lambda key: _run(setup, key, *jobs[key]), jobs)))

    base, spots = runs["base"], {}
    for key in runs:
        frequency, density = noise_curve(setup.folder / f"{key}_noise.raw")
        spots[key] = spot(frequency, density, base["f0"])
    rows = [(key, label) for key, label, *_ in PARTS] + [SOURCE_ROW]
    report = _report(setup, base, runs, spots, rows, values)
    ATTRIBUTION_DOC.write_text(report)
    print(report)


def _report(setup, base, runs, spots, rows, values):
    def number(value, scale):
        return "below resolution" if value is None else f"{value * scale:.1f}"

    def row(label, key):
        run = runs[key]
        return (f'   "{label}", {spots[key] * 1e9:.1f}, {number(share(spots["base"], spots[key]), 1e9)}, '
                f'{run["band"] * 1e6:.1f}, {number(share(base["band"], run["band"]), 1e6)}, {run["f0"] / 1e6:.5f}')

    header = ['.. csv-table::',
              '   :header: "made noiseless", "rest at f0 (nV/rtHz)", "share at f0 (nV/rtHz)", '
              '"rest in band (uVrms)", "share in band (uVrms)", "f0 of the copy (MHz)"', ""]
    resistance = values[("2u", "154.6u")]
    thermal = thermal_density(resistance, setup.temp)
    disjoint = [key for key, _ in rows if key not in SUBSETS]
    shares = [share(spots["base"], spots[key]) or 0.0 for key in disjoint]
    band_shares = [share(base["band"], runs[key]["band"]) or 0.0 for key in disjoint]
    lines = [".. Generated by `make noise-attribution` (python3 -m alktrim.noise attribution); do not edit.", "",
             "Noise attribution", "=================", "",
             f"The whole filter at {setup.name} ({setup.process}, {setup.vdd:g} V, {setup.temp:g} C), code 4 and trim 16, "
             "VIN driven through 1 kOhm from a source on the VCM pin and 2 pF on VOUT, "
             "from the schematic netlists of every block, the mirror arrays included. "
             "Every figure is an estimate from .noise. Each row makes one part noiseless in a copy of the netlists "
             "under build/noise_attribution and runs the filter again. The share of a part is "
             "sqrt(total^2 - rest^2), at the f0 of the whole filter and over 0.1 MHz to 20 MHz.", "",
             f"Whole filter: f0 {base['f0'] / 1e6:.5f} MHz, gain at f0 {base['gain']:.4f}, "
             f"{spots['base'] * 1e9:.1f} nV/rtHz at f0, {base['band'] * 1e6:.1f} uVrms from 0.1 MHz to 20 MHz.", ""]
    lines += header + [row(label, key) for key, label in rows]
    lines += ["", f"Together the rows (without the detail rows, which the group above them holds) account for {np.sqrt(np.sum(np.square(shares))) * 1e9:.1f} nV/rtHz at f0 "
              f"and {np.sqrt(np.sum(np.square(band_shares))) * 1e6:.1f} uVrms in the band.", "",
              "Checks of the method", "--------------------", ""]
    lines += header + [row(label, key) for key, label, *_ in CHECKS]
    lines += ["", f"R1 and R2 measure {resistance / 1e3:.3f} kOhm each at this corner, so each makes "
              f"{thermal * 1e9:.1f} nV/rtHz. At f0, R1 reaches VOUT as the input does "
              f"({thermal * base['gain'] * 1e9:.1f} nV/rtHz at a gain of {base['gain']:.3f}) and R2 as VCM does, "
              f"with a gain near Q = 2 ({thermal * 2 * 1e9:.1f} nV/rtHz).", ""]
    return "\n".join(line if line.startswith(("   ", "..")) else textwrap.fill(line, 100) for line in lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["post"]:
        post(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    elif argv == ["attribution"]:
        attribution()
    else:
        raise SystemExit("usage: python3 -m alktrim.noise post|attribution")
    return 0


if __name__ == "__main__":
    sys.exit(main())
