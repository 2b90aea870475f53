"""Datasheet of the macro, written from the results of one signoff run."""

import argparse
import csv
import dataclasses
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from . import interface, noise, post, rawfile, search, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "alktrimbandpass.toml"
LIMITS = ROOT / "signoff" / "alktrimbandpass.limits.toml"
TOP = ROOT / "spice" / "alktrimbandpass.spice"
INSTANCE = ROOT / "doc" / "instance.sp"
DEFAULT_RUN = "build/signoff/alktrimbandpass/spec"
NOT_RUN = "not in this run"
CODES = range(1, 16)
SUPPLY_CODES = range(16)
# Input range at f0: the Y and X windows allow 200 mV, and V1 swings sqrt(1 + Q^2) times the input against
# a Z window of VCM +- 0.55 V
INPUT_PEAK_MV = 200
Z_SWING_MV = 550
CORNERS = ("tt", "slow_cold", "fast_hot")
LOGS = ("run.log", "post.log", "command.log")
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATUS_TEXT = {"pass": "met", "fail": "missed"}
VALUE = re.compile(r"^-?[0-9]")
EXTRACTED = re.compile(r"(?m)^\*\s*(\S+), extracted by Magic\s*$")
F0_UNIT_MHZ = 0.97
RESPONSE_PNG = "datasheet_response.png"
CODESTEP_PNG = "datasheet_codestep.png"


class DatasheetError(Exception):
    pass


# RUN FOLDER

@dataclasses.dataclass
class Point:
    name: str
    corner: str
    conditions: dict
    sample: int
    folder: pathlib.Path
    label: str


def parse_point(name, corners):
    """Corner, conditions, sample and label of a point folder such as slow_cold_temp_105_vdd_3.0_sample_2."""
    corner = max((corner for corner in corners if name == corner or name.startswith(corner + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"point folder {name} names no corner of {', '.join(corners)}")
    conditions, sample, words, key = {}, 0, [corner], []
    for token in name[len(corner) + 1:].split("_") if name != corner else []:
        if not VALUE.match(token):
            key.append(token)
            continue
        if not key:
            raise DatasheetError(f"point folder {name} holds a value without a name")
        label = "_".join(key)
        if label == "sample":
            if not token.isdigit():
                raise DatasheetError(f"point folder {name} holds a sample that is no number")
            sample = int(token)
            words.append(f"sample {sample}")
        else:
            try:
                conditions[label] = float(token)
            except ValueError:
                conditions[label] = token
            words.append(f"{label}={token}")
        key = []
    if key:
        raise DatasheetError(f"point folder {name} ends in a name without a value")
    return corner, conditions, sample, " ".join(words)


def log_figures(text):
    """Every 'name = number' line of a log; a name printed twice with two values, or a value that is no number, fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise DatasheetError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{name} = {word} is not finite")
        if name in found and found[name] != value:
            raise DatasheetError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def read_statuses(folder, rows):
    """Each row's status as signoff wrote it: the spec check of report.json beside the spec folder, else spec/table.md.

    report.json names its items by row; table.md names them by the row's about text, which is matched against rows.
    A report that exists but cannot be read fails. With neither file, no row has a status.
    """
    folder = pathlib.Path(folder)
    report = folder.parent / "report.json"
    if report.is_file():
        try:
            items = json.loads(report.read_text())["checks"]["spec"]["items"]
            return {item["name"]: STATUS_TEXT.get(item["status"], item["status"]) for item in items}
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report}: not a signoff report with a spec check ({error})") from None
    markdown = folder / "table.md"
    if not markdown.is_file():
        return {}
    lines = [line for line in markdown.read_text().splitlines() if line.startswith("|")]
    if not lines or [cell.strip() for cell in re.split(r"(?<!\\)\|", lines[0].strip("|"))][-1] != "Status":
        raise DatasheetError(f"{markdown}: not a signoff table with a Status column")
    by_about = {row["about"]: row["name"] for row in rows}
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if cells[0] not in by_about:
            raise DatasheetError(f"{markdown}: the row '{cells[0]}' matches no row of the configuration")
        statuses[by_about[cells[0]]] = cells[-1]
    return statuses


def read_values(path):
    """values.csv as a list of (row, where, value); a missing file, a wrong header or a value that is no number fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, {len(HEADER)} expected")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {line[2]} is not finite")
        values.append((line[0], line[1], value))
    return values


class Run:
    def __init__(self, folder, limits=LIMITS):
        self.folder = pathlib.Path(folder)
        if not (self.folder / "values.csv").is_file():
            raise DatasheetError(f"{self.folder} holds no signoff run (no values.csv). The datasheet needs the spec "
                                 f"folder of a run of {CONFIG.relative_to(ROOT)}, which "
                                 f"'signoff run {CONFIG.relative_to(ROOT)}' leaves in {DEFAULT_RUN}")
        self.values = read_values(self.folder / "values.csv")
        self.corners = [corner["name"] for corner in tomllib.loads(pathlib.Path(limits).read_text())["corner"]]
        self.statuses = read_statuses(self.folder, spec_rows())
        self._figures = {}

    def points(self, bench):
        folder = self.folder / bench
        if not folder.is_dir():
            return []
        points = []
        for path in folder.iterdir():
            if path.is_dir():
                corner, conditions, sample, label = parse_point(path.name, self.corners)
                points.append(Point(path.name, corner, conditions, sample, path, label))
        order = {corner: index for index, corner in enumerate(self.corners)}
        return sorted(points, key=lambda point: (order[point.corner], sorted(point.conditions.items()), point.sample))

    def figures(self, point):
        """Every 'name = number' line of the point's logs."""
        if point.folder not in self._figures:
            text = "\n".join((point.folder / log).read_text() for log in LOGS if (point.folder / log).is_file())
            try:
                self._figures[point.folder] = log_figures(text)
            except DatasheetError as error:
                raise DatasheetError(f"{point.folder}: {error}") from None
        return self._figures[point.folder]

    def point(self, bench, corner, sample=0, **conditions):
        for point in self.points(bench):
            if point.corner == corner and point.sample == sample and point.conditions == conditions:
                return point
        return None

    def figure(self, bench, name, corner, sample=0, **conditions):
        point = self.point(bench, corner, sample, **conditions)
        return None if point is None else self.figures(point).get(name)

    def extracted(self, bench):
        """The cells that the bench ran from their extracted layouts, from the cells that signoff handed it; None if none was handed."""
        for point in self.points(bench):
            cells = point.folder / "cells.spice"
            if cells.is_file():
                return sorted(set(EXTRACTED.findall(cells.read_text())))
        return None

    def source(self, bench):
        """Model, or the netlists that the bench simulated."""
        if bench == "model":
            return "model"
        cells = self.extracted(bench)
        if cells is None:
            return NOT_RUN
        return "extracted " + ", ".join(cells) if cells else "schematic"


# FIGURES

def spread(values):
    """Mean, sample standard deviation, lowest and highest."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise DatasheetError("a spread needs two finite values or more")
    return float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max())


def worst(row, entries):
    """The (where, value) that comes nearest to failing the row: the lowest over a min, else the highest."""
    if not entries:
        return None
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def spec_rows(config=CONFIG, limits=LIMITS):
    """The locked rows, then the project's own, each marked with where it stands."""
    locked = tomllib.loads(pathlib.Path(limits).read_text()).get("spec", [])
    own = tomllib.loads(pathlib.Path(config).read_text()).get("spec", [])
    return [dict(row, locked=True) for row in locked] + [dict(row, locked=False) for row in own]


def f0_error_pct(f0_mhz, code):
    return 100 * abs(f0_mhz / (F0_UNIT_MHZ * math.sqrt(code)) - 1)


def input_range_mv(code):
    """Largest input peak at f0: the Y and X windows, or V1, which swings sqrt(1 + Q^2) times it with Q = sqrt(code)."""
    return min(INPUT_PEAK_MV, Z_SWING_MV / math.sqrt(1 + code))


def pin_order(top=TOP):
    match = re.search(r"(?im)^\.subckt\s+alktrimbandpass\s+(.+)$", pathlib.Path(top).read_text())
    if not match:
        raise DatasheetError(f"{top} holds no .subckt alktrimbandpass")
    return match[1].split()


# TEXT

def number(value, digits=2, unit=""):
    if value is None:
        return NOT_RUN
    return f"{value:.{digits}f}" + (f" {unit}" if unit else "")


def table(header, rows):
    """A grid table, which reads as well in the source as rendered."""
    cells = [[str(cell).replace("|", "\\|") for cell in row] for row in [header] + rows]
    sizes = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (size + 2) for size in sizes) + "+"
    lines = [rule]
    for index, row in enumerate(cells):
        lines.append("| " + " | ".join(cell.ljust(size) for cell, size in zip(row, sizes)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return "\n".join(lines) + "\n"


def limit_text(row):
    if "min" not in row and "max" not in row:
        return "none"
    unit = row.get("unit", "")
    parts = [f"at least {row['min']:g} {unit}" if "min" in row else "", f"at most {row['max']:g} {unit}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def display_path(folder):
    text = str(folder)
    index = text.find("build/signoff/")
    return text[index:] if index >= 0 else text


# SECTIONS

def results_section(run):
    values = {}
    for row, where, value in run.values:
        values.setdefault(row, []).append((where, value))
    lines = []
    for row in spec_rows():
        bench = row["figure"].split(".", 1)[0]
        found = worst(row, values.get(row["name"], []))
        kind = "stretch" if row.get("stretch") else "specification" if row["locked"] else "project"
        if found is None:
            lines.append([row["name"], kind, row["about"], limit_text(row), NOT_RUN, "", run.source(bench), NOT_RUN])
            continue
        where, value = found
        status = run.statuses.get(row["name"], "no status in the report")
        if "min" not in row and "max" not in row:
            status = "printed only"
        lines.append([row["name"], kind, row["about"], limit_text(row), f"{value:.4g} {row.get('unit', '')}", where,
                      run.source(bench), status])
    text = ("Each row holds its worst value over the corners, the supply and temperature points and the mismatch "
            "samples that it lists, and the status that signoff gave it in the same run. The source names the cells that the row's bench ran from their extracted "
            "layouts in this run. Every other block ran from its schematic netlist, with junction areas and "
            "estimated wire loads, and \"schematic\" means that no cell was extracted.\n\n")
    return text + table(["row", "kind", "figure", "limit", "worst", "where", "source", "status"], lines)


def corners_section():
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    lines = [[entry["name"], entry["process"], f"{entry['vdd']:g} V", f"{entry['temp']:g} C",
              entry.get("res", "typ"), entry.get("cap", "typ")] for entry in entries]
    return table(["corner", "MOS", "VDD", "temperature", "rppd", "cap_cmim"], lines)


def f0_section(run):
    trimmed = {code: [] for code in CODES}
    for point in run.points("trim"):
        figures = run.figures(point)
        for code in CODES:
            if f"f0_k{code}_mhz" in figures:
                trimmed[code].append((point.label, figures[f"f0_k{code}_mhz"]))
    points = len({point.name for point in run.points("trim")})
    lines = []
    for code in CODES:
        line = [code, f"{F0_UNIT_MHZ * math.sqrt(code):.3f}", f"{input_range_mv(code):.0f}"]
        line += [number(run.figure("bandpass", f"f0_k{code}_mhz", corner), 3) for corner in CORNERS]
        if trimmed[code]:
            f0s = [value for _, value in trimmed[code]]
            where, value = max(trimmed[code], key=lambda entry: f0_error_pct(entry[1], code))
            line += [f"{min(f0s):.3f} to {max(f0s):.3f}", f"{f0_error_pct(value, code):.2f} % ({where})"]
        else:
            line += [NOT_RUN, NOT_RUN]
        lines.append(line)
    text = ("The untrimmed columns come from the bandpass bench at trim code 16 at each corner's own supply and "
            f"temperature. The trimmed columns cover the {points} points of the trim bench: each process trimmed "
            "at 3.3 V and 27 C, then run at the ends of the supply and temperature range, with and without "
            "mismatch samples. The input range is the largest input peak at f0, min(200 mV, 0.55 V / sqrt(1 + Q^2)), "
            "because V1 swings sqrt(1 + Q^2) times the input and its Z window ends 0.55 V from VCM.\n\n")
    return text + table(["code", "target (MHz)", "input range (mV peak)", "tt, trim 16", "slow_cold, trim 16", "fast_hot, trim 16",
                         "trimmed, lowest to highest (MHz)", "trimmed, worst error"], lines)


def q_section(run):
    lines = []
    for code in CODES:
        line = [code, f"{math.sqrt(code):.3f}"]
        line += [number(run.figure("bandpass", f"q_k{code}", corner), 3) for corner in CORNERS]
        line += [number(run.figure("bandpass", f"gain_k{code}", corner), 3) for corner in CORNERS]
        lines.append(line)
    return table(["code", "sqrt(code)", "Q tt", "Q slow_cold", "Q fast_hot", "gain tt", "gain slow_cold",
                  "gain fast_hot"], lines)


def trimmed_point(run, corner):
    """The trim bench's point without mismatch at the corner's own supply and temperature, else its first one."""
    entry = next(entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == corner)
    own = {"temp": float(entry["temp"]), "vdd": float(entry["vdd"])}
    points = [point for point in run.points("trim") if point.corner == corner and not point.sample]
    return next((point for point in points if point.conditions == own), points[0] if points else None)


def response_plot(run, out, name):
    """Gain of VOUT against the VIN source at every code after the trim, one panel per corner; False when the run lacks it."""
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [(corner, trimmed_point(run, corner)) for corner in CORNERS]
    if not any(point for _, point in panels):
        return False
    figure, axes = pyplot.subplots(1, len(panels), figsize=(9, 3.1), sharey=True)
    for axis, (corner, point) in zip(axes, panels):
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        if point is None:
            axis.set_title(corner, fontsize=8)
            axis.text(0.5, 0.5, NOT_RUN, ha="center", transform=axis.transAxes)
            continue
        trim_code = run.figures(point).get("trim_code")
        if trim_code is None:
            raise DatasheetError(f"{point.folder}: the trim bench printed no trim_code")
        axis.set_title(f"{point.label}, trim {int(trim_code)}", fontsize=8)
        for code in CODES:
            plot = rawfile.read(point.folder / f"response{code}.raw")[0]
            frequency = rawfile.vector(plot, "frequency").real
            source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
            gain = 20 * np.log10(np.abs(rawfile.vector(plot, "v(vout)") / source))
            # one colour a code along a colour map, because the default cycle repeats after ten
            colour = matplotlib.colormaps["viridis"]((code - CODES[0]) / max(1, CODES[-1] - CODES[0]))
            line, = axis.semilogx(frequency / 1e6, gain, linewidth=0.8, color=colour, label=f"code {code}")
            axis.axvline(F0_UNIT_MHZ * math.sqrt(code), color=line.get_color(), linewidth=0.5, linestyle=":")
        axis.set_xlim(0.3, 8)
        axis.set_ylim(-20, 3)
        axis.set_xticks([0.5, 1, 2, 5], ["0.5", "1", "2", "5"])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes[0].set_ylabel("VOUT / VIN source (dB)", fontsize=8)
    handles, labels = next(axis for axis in axes if axis.lines).get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="center right")
    figure.suptitle(name, fontsize=7)
    figure.tight_layout(rect=(0, 0, 0.9, 1))
    figure.savefig(out / RESPONSE_PNG, dpi=80)
    pyplot.close(figure)
    return True


def aim_text():
    """The aim of the last rounding step, from the search's own table."""
    if not search.AIM:
        return "The aim is zero, so the code nearest the estimate is taken.\n"
    rows = [[f"{crossing:.2f}", f"{aim:+.2f}"] for crossing, aim in sorted(search.AIM)]
    return ("The aim is interpolated at the estimate in the table below and held at its end points. Each point "
            "is the centre of the model's f0 drift over supply, temperature and code for one process corner, "
            "placed at that corner's zero-phase code, so f0 at the trim point is left slightly above the tone and "
            "the drift over the operating range is centred on it. The tester uses nothing but its phase "
            "readings.\n\n" + table(["zero-phase code", "aim (codes)"], rows))


def trim_section(run):
    readings = []
    example = next((point for point in run.points("trim") if point.corner == "tt" and not point.sample), None)
    if example is not None:
        text = "\n".join((example.folder / log).read_text() for log in LOGS if (example.folder / log).is_file())
        readings = re.findall(r"(?m)^trim reading: code\s+(\d+), phase ([-+0-9.]+) deg", text)

    by_corner = {}
    for point in run.points("trim"):
        figures = run.figures(point)
        if "trim_code" not in figures:
            continue
        key = (point.corner, "mismatch samples" if point.sample else "no mismatch")
        by_corner.setdefault(key, {})[point.sample] = (int(figures["trim_code"]), figures.get("trim_crossing_code"))
    lines = []
    for (corner, kind), found in by_corner.items():
        codes = sorted({code for code, _ in found.values()})
        crossings = [crossing for _, crossing in found.values() if crossing is not None]
        if not crossings:
            crossing = NOT_RUN
        elif len(crossings) == 1:
            crossing = f"{crossings[0]:.2f}"
        else:
            crossing = f"{min(crossings):.2f} to {max(crossings):.2f}"
        lines.append([corner, kind, len(found), ", ".join(str(code) for code in codes), crossing])

    parts = []
    if readings:
        parts.append(f"The {len(readings)} readings of the trim at tt in this run:\n\n" + table(
            ["step", "trim code tried", "phase (deg)", "bit kept"],
            [[index + 1, code, phase, "yes" if float(phase) > 0 else "no"] for index, (code, phase) in enumerate(readings)]))
    else:
        parts.append(f"The readings of the trim at tt are {NOT_RUN}.\n")
    nominal = [code for (corner, kind), found in by_corner.items() if kind == "no mismatch" for code, _ in found.values()]
    if nominal:
        parts.append(f"Over process, the trim code spans {min(nominal)} to {max(nominal)} of the 0 to "
                     f"{search.TOP_CODE} range.\n")
    if lines:
        parts.append("Trim codes over process and mismatch. Every point of one process and sample shares one trim, "
                     "made at 3.3 V and 27 C, so each row counts the dies trimmed.\n\n" + table(
                         ["process corner", "mismatch", "trims", "trim codes", "zero-phase crossing (code)"], lines))
    else:
        parts.append(f"The trim codes are {NOT_RUN}.\n")
    return "\n".join(parts)


def offsets_section(run):
    samples = [point for point in run.points("bandpass") if point.sample]
    parts = []
    nominal = []
    for code in CODES:
        nominal.append([code] + [number(run.figure("bandpass", f"offset_vout_k{code}_mv", corner), 1) for corner in CORNERS])
    parts.append("VOUT - VCM at DC without mismatch (mV), trim 16:\n\n" + table(["code"] + list(CORNERS), nominal))
    if len(samples) < 2:
        parts.append(f"The offsets with mismatch are {NOT_RUN}.\n")
        return "\n".join(parts)
    corner = samples[0].corner
    lines = []
    sampled = [code for code in CODES if f"offset_vout_k{code}_mv" in run.figures(samples[0])]
    for code in sampled:
        vout, v1, v2 = [], [], []
        for point in samples:
            figures = run.figures(point)
            try:
                vout.append(figures[f"offset_vout_k{code}_mv"])
                v1.append(figures[f"offset_v1_k{code}_mv"])
                v2.append(figures[f"offset_v2_k{code}_mv"])
            except KeyError as missing:
                raise DatasheetError(f"{point.folder}: the bandpass post printed no {missing}") from None
        mean, sigma, lowest, highest = spread(vout)
        lines.append([code, f"{mean:.1f}", f"{sigma:.1f}", f"{lowest:.1f} to {highest:.1f}",
                      f"{max(abs(value) for value in v1):.1f}", f"{max(abs(value) for value in v2):.1f}"])
    parts.append(f"With mismatch, {len(samples)} samples at {corner} (mV), trim 16:\n\n" + table(
        ["code", "VOUT mean", "VOUT sigma", "VOUT lowest to highest", "largest V1", "largest V2"], lines))
    return "\n".join(parts)


def idd_section(run):
    points = run.points("idd")
    if not points:
        return f"The supply current is {NOT_RUN}.\n"
    lines = [[code] + [number(run.figures(point).get(f"idd_k{code}_ma"), 3) for point in points] for code in SUPPLY_CODES]
    lines.append(["code 15 less the highest other (uA)"]
                 + [number(run.figures(point).get("idd_k15_margin_ua"), 1) for point in points])
    return table(["code"] + [f"{point.label} (mA)" for point in points], lines)


def transient_section(run):
    names = [("codestep", "up_glitch_mv", "code 3 to 4, peak of VOUT against its final value (mV)", 1),
             ("codestep", "up_settle_us", "code 3 to 4, until VOUT stays within 10 mV (us)", 2),
             ("codestep", "down_glitch_mv", "code 4 to 3, peak of VOUT against its final value (mV)", 1),
             ("codestep", "down_settle_us", "code 4 to 3, until VOUT stays within 10 mV (us)", 2),
             ("codestep", "major_up_glitch_mv", "code 7 to 8, peak of VOUT against its final value (mV)", 1),
             ("codestep", "major_up_settle_us", "code 7 to 8, until VOUT stays within 10 mV (us)", 2),
             ("codestep", "major_down_glitch_mv", "code 8 to 7, peak of VOUT against its final value (mV)", 1),
             ("codestep", "major_down_settle_us", "code 8 to 7, until VOUT stays within 10 mV (us)", 2),
             ("codestep", "vout_step_mv", "VOUT at code 4 less VOUT at code 3 (mV)", 2),
             ("codestep", "vout_major_step_mv", "VOUT at code 8 less VOUT at code 7 (mV)", 2),
             ("startup", "settle_us", "start-up from a 10 us VDD ramp, until VOUT stays within 10 mV (us)", 1),
             ("startup", "end_offset_mv", "larger of V2 and VOUT against VCM after start-up (mV)", 1),
             ("startup_slow", "settle_us", "1 ms VDD ramp, IREF 100 us late, from IREF until VOUT stays within 10 mV (us)", 1),
             ("recovery", "v2_code0_offset_mv", "V2 against VCM at code 0 (mV)", 0),
             ("recovery", "recovery_us", "code 0 to code 4, until VOUT stays within 10 mV (us)", 2)]
    lines = [[text] + [number(run.figure(bench, name, corner), digits) for corner in CORNERS]
             for bench, name, text, digits in names]
    return table(["figure"] + list(CORNERS), lines)


def codestep_plot(run, out, name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = [point for point in (run.point("codestep", corner) for corner in CORNERS) if point is not None]
    if not points:
        return False
    figure, axes = pyplot.subplots(1, 4, figsize=(12, 2.6), sharey=True)
    for point in points:
        figures = run.figures(point)
        plot = rawfile.read(point.folder / "codestep.raw")[0]
        time, vout = rawfile.vector(plot, "time"), rawfile.vector(plot, "v(vout)")
        try:
            windows = ((figures["edge_up_us"], figures["edge_down_us"]), (figures["edge_down_us"], figures["edge_climb_us"]),
                       (figures["edge_major_up_us"], figures["edge_major_down_us"]),
                       (figures["edge_major_down_us"], 1e6 * time[-1]))
        except KeyError as missing:
            raise DatasheetError(f"{point.folder}: the codestep deck printed no {missing}") from None
        for axis, (edge, stop) in zip(axes, windows):
            final = np.interp(stop * 1e-6, time, vout)
            shown = (time >= (edge - 0.5) * 1e-6) & (time <= (edge + 3) * 1e-6)
            axis.plot(1e6 * time[shown] - edge, 1e3 * (vout[shown] - final), linewidth=0.8, label=point.corner)
    for axis, title in zip(axes, ("code 3 to 4", "code 4 to 3", "code 7 to 8", "code 8 to 7")):
        axis.set_title(title, fontsize=9)
        axis.axhspan(-10, 10, color="0.9")
        axis.grid(True, linewidth=0.3)
        axis.set_xlabel("time after the edge (us)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("VOUT - final (mV)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.suptitle(name, fontsize=7)
    figure.tight_layout()
    figure.savefig(out / CODESTEP_PNG, dpi=80)
    pyplot.close(figure)
    return True


def corner_figures_section(run):
    names = [("rx", "rx_ohm", "rX, larger conveyor, at -40 C (Ohm)", {"temp": -40.0}, 0),
             ("rx", "rx_ohm", "rX, larger conveyor, at 105 C (Ohm)", {"temp": 105.0}, 0),
             ("vcm", "vcm_offset_mv", "VCM - VDD/2 (mV)", {}, 1),
             ("vcm", "zout_ohm", "VCM output impedance at 1.94 MHz (Ohm)", {}, 0),
             ("vcm", "phase_margin_deg", "VCM buffer phase margin, 5 pF on VCM (deg)", {}, 1),
             ("psrr", "trim_code", "trim code", {}, 0),
             ("psrr", "ripple_out_mv", "ripple at VOUT for 100 mV on VDD at 1.94 MHz, trimmed (mV)", {}, 2),
             ("psrr", "rejection_db", "ripple rejection against the in-band gain (dB)", {}, 1),
             ("thd", "thd_dbc", "THD at code 4 and f0, 200 mV peak (dBc)", {}, 1),
             ("thd", "thd_dbc", "THD at code 15 and f0, 134 mV peak (dBc)", {"code": 15.0, "amplitude": 0.134}, 1)]
    lines = [[text] + [number(run.figure(bench, name, corner, **conditions), digits) for corner in CORNERS]
             for bench, name, text, conditions, digits in names]
    return table(["figure"] + list(CORNERS), lines)


BAND_TEXT = f"{noise.BAND[0] / 1e6:g} MHz to {noise.BAND[1] / 1e6:g} MHz"
NOISE_FIGURES = {
    "noise_f0_mhz": ("f0 of the filter in the noise bench (MHz)", 3),
    "noise_gain_f0": ("gain at f0", 3),
    "out_noise_f0_est_nv_rthz": ("output noise density at f0 (nV/rtHz)", 1),
    "out_noise_band_est_uvrms": (f"output noise from {BAND_TEXT} (uVrms)", 1),
    "in_noise_f0_est_nv_rthz": ("noise density at f0 referred to the input (nV/rtHz)", 1),
    "in_noise_band_est_uvrms": (f"noise from {BAND_TEXT} referred to the input (uVrms)", 1),
    "ideal_f0_mhz": ("f0 of the same R and C on ideal conveyors (MHz)", 3),
    "ideal_out_noise_f0_est_nv_rthz": ("ideal conveyors, output noise density at f0 (nV/rtHz)", 1),
    "ideal_out_noise_band_est_uvrms": (f"ideal conveyors, output noise from {BAND_TEXT} (uVrms)", 1),
    "noise_over_ideal_f0_db": ("noise density at f0 above the ideal conveyors' (dB)", 1),
}


def noise_section(run):
    parts = []
    points = run.points("noise")
    if points:
        for point in points:
            unnamed = sorted(set(run.figures(point)) - set(NOISE_FIGURES))
            if unnamed:
                raise DatasheetError(f"{point.folder}: the noise bench printed {', '.join(unnamed)}, "
                                     "which NOISE_FIGURES does not name")
        lines = [[text] + [number(run.figures(point).get(name), digits) for point in points]
                 for name, (text, digits) in NOISE_FIGURES.items()]
        parts.append("Figures of the noise bench, from .noise on the whole filter (an estimate, because ngspice "
                     "has no periodic noise analysis):\n\n" + table(["figure"] + [point.label for point in points], lines))
    else:
        parts.append(f"The noise bench is {NOT_RUN}.\n")
    model = [(point, run.figures(point).get("noise_f0_nv_rthz")) for point in run.points("model")]
    model = [(point, value) for point, value in model if value is not None]
    if model:
        parts.append("Output noise density at f0 given by the model (an estimate):\n\n" + table(
            ["point", "noise at f0 (nV/rtHz)"], [[point.label, f"{value:.1f}"] for point, value in model]))
    else:
        parts.append(f"The model's noise figure (model.noise_f0_nv_rthz) is {NOT_RUN}.\n")
    return "\n".join(parts)


CASE_TEXT = {
    "nominal": "IREF 10 uA, 1 kOhm source, 2 pF (the trim's own)",
    "iref_9ua": "IREF 9 uA",
    "iref_11ua": "IREF 11 uA",
    "source_0_ohm": "VIN source of 0 Ohm",
    "load_5pf": "5 pF on VOUT",
}


def interface_points(run):
    return [run.point("interface", corner) for corner in CORNERS]


def interface_section(run):
    points = interface_points(run)
    if not any(points):
        return f"The interface bench is {NOT_RUN}.\n"

    def figure(name, digits):
        return [number(None if point is None else run.figures(point).get(name), digits) for point in points]

    lines = [["trim code at 10 uA", ""] + figure("trim_code", 0)]
    for case in interface.CASES:
        text = CASE_TEXT[case]
        lines += [[text, "f0 (MHz)"] + figure(f"f0_{case}_mhz", 3), [text, "Q"] + figure(f"q_{case}", 3),
                  [text, "gain at f0"] + figure(f"gain_{case}", 3),
                  [text, "IREF pin (V)"] + figure(f"iref_pin_{case}_v", 3)]
    lines += [["largest change against the trim's own conditions", "f0 (%)"] + figure("f0_shift_pct", 2),
              ["largest change against the trim's own conditions", "Q (%)"] + figure("q_shift_pct", 2),
              ["largest change against the trim's own conditions", "gain (%)"] + figure("gain_shift_pct", 2)]
    code_zero = [["VOUT - VCM (mV)"] + figure("code0_vout_offset_mv", 0),
                 ["V2 - VCM (mV)"] + figure("code0_v2_offset_mv", 0),
                 ["largest gain from the VIN source to VOUT"] + figure("code0_gain", 3),
                 ["lower 3 dB frequency (kHz)"] + figure("code0_f_low_khz", 1),
                 ["upper 3 dB frequency (MHz)"] + figure("code0_f_high_mhz", 3)]
    return ("The interface bench trims each corner once at 10 uA, 3.3 V and 27 C, then runs code 4 at the corner's "
            f"own supply and temperature with one pin condition changed at a time ({run.source('interface')}).\n\n"
            + table(["condition", "figure"] + list(CORNERS), lines)
            + "\nAt code 0 K is zero, the DC loop that holds V2 is open and the Y inputs park V2 below VCM. The "
            "filter then passes the input as a low-pass with no peak, which the parked Y inputs also block at a few "
            "kHz, and VOUT sits below VCM by the amounts below (same bench, same trim).\n\n" + table(["code 0"] + list(CORNERS), code_zero))


def arrays_section(run):
    """The drawn arrays' own signoff run, which make test leaves beside this one."""
    report = run.folder.parent.parent / "dac_arrays" / "report.json"
    if not report.is_file():
        return f"The run of ``signoff/dac_arrays.toml`` (DRC, LVS and the ratio row of the drawn arrays) is {NOT_RUN}.\n"
    try:
        found = json.loads(report.read_text())
        verdict, figures = found["verdict"], found["figures"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{report}: not a signoff report ({error})") from None
    lines = [["verdict of DRC, LVS, extraction and the ratio row", verdict]]
    if "spec.array_ratio" in figures:
        lines.append(["worst |I(group) / (weight x I(reference)) - 1|, extracted, with mismatch",
                      f"{figures['spec.array_ratio']:.2f} % (at most 3 %)"])
    for cell in ("dac_parray", "dac_narray"):
        if f"{cell}.area_um2" in figures:
            lines.append([f"{cell} area", f"{figures[cell + '.area_um2']:.0f} um2"])
    return f"From ``{display_path(report.parent)}``, the same run's drawn arrays:\n\n" + table(["figure", "value"], lines)


def pins_section(run):
    vcm_offsets = [run.figure("vcm", "vcm_offset_mv", corner) for corner in CORNERS]
    vcm_offsets = [value for value in vcm_offsets if value is not None]
    low = f"VDD/2 {min(vcm_offsets):+.1f} mV" if vcm_offsets else NOT_RUN
    high = f"VDD/2 {max(vcm_offsets):+.1f} mV" if vcm_offsets else NOT_RUN
    thd = [value for row, _, value in run.values if row in ("thd", "thd_vin_limits", "thd_vin_limits_mismatch", "thd_code15")]
    thd_text = f"THD at most {max(thd):.1f} dBc" if thd else f"THD {NOT_RUN}"
    points = [point for point in interface_points(run) if point is not None]
    pins = [run.figures(point).get("iref_pin_nominal_v") for point in points]
    pins = [value for value in pins if value is not None]
    typical = run.figure("interface", "iref_pin_nominal_v", "tt")
    shifts = [run.figures(point).get("f0_shift_pct") for point in points]
    shift = max((value for value in shifts if value is not None), default=None)
    if points:
        iref = ["IREF", "reference current into the macro", "9 uA", "10 uA", "11 uA",
                f"f0 at code 4 moves {number(shift, 2)} % at most, see Interface"]
        source = ["VIN", "source impedance", "0", "1 kOhm", "1 kOhm", "the gain counts from the source, see Interface"]
        load = ["VOUT", "load capacitance", "", "2 pF", "5 pF", "5 pF in the interface bench, 2 pF elsewhere"]
    else:
        iref = ["IREF", "reference current into the macro", "", "10 uA", "", "tolerance not simulated"]
        source = ["VIN", "source impedance", "", "1 kOhm", "1 kOhm", "the gain counts from the source"]
        load = ["VOUT", "load capacitance", "", "2 pF", "2 pF", "every bench loads 2 pF"]
    lines = [
        ["VDD", "supply", "3.0 V", "3.3 V", "3.6 V", "range of the corners"],
        ["VSS", "ground", "", "0 V", "", ""],
        iref,
        ["IREF", "pin voltage at 10 uA", f"{min(pins):.3f} V" if pins else NOT_RUN, number(typical, 3, "V"),
         f"{max(pins):.3f} V" if pins else NOT_RUN, "over the three corners"],
        ["VIN", "input, DC level", "VCM - 50 mV", "VCM", "VCM + 50 mV", "THD run at both ends at slow_cold"],
        ["VIN", "input, swing at f0", "", "", "200 mV peak", f"up to code 7, less above it (input range by code), {thd_text}"],
        source,
        ["VCM", "output, DC level", low, "VDD/2", high, "over the three corners"],
        ["VCM", "load capacitance", "", "", "5 pF", "no DC load"],
        ["VOUT", "output, DC level", "", "VCM + offset", "", "offset per code below"],
        load,
        ["VOUT", "load resistance", "", "", "", "no DC load, a resistive load is not simulated"],
        ["K0 to K3", "static CMOS input", "0 V (low)", "", "VDD (high)", "threshold not simulated"],
        ["T0 to T4", "static CMOS input", "0 V (low)", "", "VDD (high)", "threshold not simulated"],
    ]
    notes = ("K0 and T0 are the least significant bits. TRIM is shared by both capacitor banks, and trim code 0 "
             "gives the smallest capacitance and the highest f0. Every bench but the interface bench drives VIN through "
             "1 kOhm, feeds exactly 10 uA into IREF and drives K and TRIM from 0 V or VDD through 1 kOhm with 2 ns edges.\n\n")
    return notes + table(["pin", "use", "min", "typ", "max", "note"], lines)


def not_simulated(run):
    if any(interface_points(run)):
        items = ["IREF outside 9 uA to 11 uA, and any IREF but 10 uA during the trim.",
                 "A resistive load on VOUT, or more than 5 pF.",
                 "The switching thresholds and input capacitance of K0 to K3 and T0 to T4.",
                 "Input swings above the input range of the code, and a VIN source impedance above 1 kOhm."]
    else:
        items = ["A tolerance on IREF, because every bench feeds 10 uA.",
                 "A resistive load on VOUT, or more than 2 pF.",
                 "The switching thresholds and input capacitance of K0 to K3 and T0 to T4.",
                 "Input swings above the input range of the code, and a VIN source impedance other than 1 kOhm."]
    return "".join(f"- {item}\n" for item in items)


def extracted_text(run):
    benches = sorted(path.name for path in run.folder.iterdir() if path.is_dir())
    cells = sorted({cell for bench in benches for cell in run.extracted(bench) or []})
    if not cells:
        return "Every block ran from its schematic netlist."
    return (f"{' and '.join(cells) if len(cells) < 3 else ', '.join(cells)} ran from their extracted layouts "
            "wherever a bench holds them, and the results table gives each row's source.")


# DOCUMENT

DIAGRAM = """\
  VIN --> Y [ CCII A ] X --R1--+-- V1 --<-- Z [ DCCCII B, K3..K0 ] X --R2-- VCM
                     Z         |                   Y
                     |        C1 (TRIM)            |
                     |        VSS                  |
                     +------------------- V2 ------+-----> output buffer --> VOUT
                                          |
                                         C2 (TRIM)
                                         VSS
  IREF 10 uA -> bias to every block          VCM: VDD/2, filtered and buffered
"""


def write(run, out, name):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    folder = display_path(run.folder)
    pins = pin_order()
    plotted = response_plot(run, out, name)
    stepped = codestep_plot(run, out, name)

    # A plot that this run cannot draw must not survive from an earlier one
    for drawn, png in ((plotted, RESPONSE_PNG), (stepped, CODESTEP_PNG)):
        if not drawn:
            (out / png).unlink(missing_ok=True)
    instance = INSTANCE.read_text()

    sections = [
        f".. Written by alktrim/datasheet.py from {folder}. Change the generator, not this file.\n",
        "alktrimbandpass\n===============\n",
        "alktrimbandpass is a second-order band-pass filter macro for IHP SG13G2 at 3.3 V. Its centre frequency "
        "is 0.97 MHz times the square root of a 4-bit code K from 1 to 15, with Q = sqrt(K) and unity gain at f0. "
        "A 5-bit capacitor trim, made once per die at code 4, holds f0 within 4 % over 3.0 V to 3.6 V and "
        "-40 C to 105 C at every process corner. The filter is a digitally controlled current conveyor, a plain "
        "CCII, two 20 kOhm rppd resistors and two trimmed cap_cmim banks, all sg13_hv MOS. K and TRIM are static "
        "lines decoded by transistor-level inverters, and the macro holds no clocked logic.\n",
        f"Every figure below comes from {name}, read from ``{folder}`` and written here by "
        f"``python3 -m alktrim.datasheet {folder}`` after ``signoff run signoff/alktrimbandpass.toml``. "
        "The figures come from ngspice runs of the transistor netlists. " + extracted_text(run) +
        f" A figure marked \"{NOT_RUN}\" was not produced by this run.\n",
        "Block diagram\n-------------\n",
        "::\n\n" + "\n".join("   " + line for line in DIAGRAM.splitlines()) + "\n",
        "With R' = R + rX, f0 = sqrt(K / (C1 C2 R1' R2')) / 2 pi and Q = sqrt(K C1 R1' / (C2 R2')).\n",
        "Pins\n----\n",
        pins_section(run),
        "Interface\n---------\n",
        interface_section(run),
        "Integration\n-----------\n",
        f"The subcircuit is ``alktrimbandpass``, with the pins in this order: ``{' '.join(pins)}``. "
        "``alktrimbandpass.inc`` at the top of the project includes every block netlist by a path relative to "
        "itself, so a deck anywhere can include it by its own path. ngspice looks for a relative path in the "
        "working directory first and then beside the including file, so a folder ``spice/`` holding files of "
        "the same names beside the simulation would be read instead. Every subcircuit below the top cell "
        "carries the prefix ``alktrim_``, so a chip deck's own cells of the short block names (bias, vcm, ccii) "
        "leave the macro alone.\n",
        "The kit's models and OSDI devices come from the caller, through the kit's "
        "``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`` in the working directory or in the folder "
        "named by ``SPICE_USERINIT_DIR``. That file builds its paths from ``PDK``, which must be set to "
        "``ihp-sg13g2``. The deck below (``doc/instance.sp``) runs code 4 at trim code 15 from any folder, and the "
        "test ``tests/test_include.py`` runs it from a temporary folder, beside a chip deck's cells of the short "
        "names and with ngspice's default operating-point start.\n",
        "::\n\n" + "\n".join("   " + line if line else "" for line in instance.splitlines()) + "\n",
        "Corners\n-------\n",
        corners_section(),
        "Centre frequency by code\n------------------------\n",
        f0_section(run),
        "Q and gain at f0, trim code 16:\n",
        q_section(run),
        (f".. image:: {RESPONSE_PNG}\n   :alt: trimmed response at codes 1 to 15 at the three corners\n\n"
         "Gain from the VIN source to VOUT at codes 1 to 15 after the trim, from the trim bench "
         f"({run.source('trim')}). Each panel gives the point and its trim code, and the dotted lines mark "
         "0.97 MHz times the square root of each code.\n") if plotted
        else f"The response plots are {NOT_RUN}.\n",
        "Trim\n----\n",
        f"The trim is made once per die at code {trim.TRIM_CODE_K}, {trim.TRIM_VDD:g} V and {trim.TRIM_TEMP:g} C. "
        f"One measurement applies a {trim.TONE / 1e6:g} MHz tone of {1e3 * trim.TONE_PEAK:g} mV peak through the "
        f"1 kOhm source, waits {trim.SETTLE_CYCLES} cycles, and takes the phase of VOUT against VIN by a DFT over "
        f"the next {trim.MEASURE_CYCLES} whole cycles. A positive phase means that f0 still lies above the tone. "
        "The search runs as follows:\n",
        "- Start from trim code 0.\n"
        f"- For bit {search.BITS - 1} down to bit 0, set the bit, measure, and keep the bit if the phase is "
        f"positive. That makes {search.BITS} measurements.\n"
        "- Estimate the zero-phase code from the last reading and the slope between the two readings nearest "
        "zero. A phase that rises with the code means a reversed bus or sign, and the trim stops.\n"
        "- Hold the estimate between the code found and the next code, add the aim, take the nearest code "
        f"and clamp to 0 and {search.TOP_CODE}. An estimate beyond -0.5 or {search.TOP_CODE + 0.5:g} is reported "
        "as out of range.\n",
        aim_text(),
        "One code moves f0 by about 1.3 % to 2 %. The routine is ``alktrim/trim.py`` with the search in "
        "``alktrim/search.py``, and ``make trim`` runs it at tt.\n",
        trim_section(run),
        "Results\n-------\n",
        results_section(run),
        "Figures per corner\n------------------\n",
        corner_figures_section(run),
        "Noise\n-----\n",
        noise_section(run),
        "Output DC offset\n----------------\n",
        offsets_section(run),
        "Supply current\n--------------\n",
        f"Average supply current with VIN at DC at the corner's own supply ({run.source('idd')}). The specification bounds code 7 "
        "at tt only, and a project row holds code 15 above every other code at each corner. Code 0 lies outside the "
        "code range.\n",
        idd_section(run),
        "Code changes, start-up and recovery\n-----------------------------------\n",
        "The code lines are driven through 1 kOhm with 2 ns edges and VIN sits at DC. From code 3 to code 4 "
        "K0 to K2 toggle at once, and from code 7 to code 8 every K line does. At code 0 K is zero, the DC loop that holds V2 opens, and the Y inputs park V2 "
        "until a valid code returns.\n",
        transient_section(run),
        (f".. image:: {CODESTEP_PNG}\n   :alt: VOUT after the code edges\n\n"
         "VOUT against its final value after each edge, with 10 mV either side shaded.\n") if stepped
        else f"The code change plot is {NOT_RUN}.\n",
        "Layout of the mirror arrays\n---------------------------\n",
        "Each array holds 32 active mirror units (the reference and bit 0 of 2 units, bit 1 of 4, bit 2 of 8 and bit 3 "
        "of 16) in a common-centroid grid with a ring of dummies and substrate ties. ``make layout`` draws both "
        "arrays.\n",
        arrays_section(run),
        ".. image:: dac_parray.png\n   :alt: dac_parray\n   :width: 45 %\n\n"
        ".. image:: dac_narray.png\n   :alt: dac_narray\n   :width: 45 %\n",
        "Not simulated\n-------------\n",
        not_simulated(run),
    ]
    (out / "datasheet.rst").write_text("\n".join(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a signoff run, such as build/signoff/alktrimbandpass/spec")
    parser.add_argument("--run", help="words that name the run in the datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.rst and its plots")
    args = parser.parse_args(argv)
    try:
        run = Run(args.folder)
        write(run, args.out, args.run or f"the signoff run in {display_path(run.folder)}")
    except (DatasheetError, rawfile.RawFileError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    print(f"datasheet: wrote {pathlib.Path(args.out) / 'datasheet.rst'} from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
