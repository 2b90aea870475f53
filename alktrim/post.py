"""Figures computed from what a bench deck wrote into its run folder."""

import os
import pathlib
import re
import sys

from . import measure, rawfile, response, spice

THD_CYCLES = 8
CODES = tuple(range(1, 16))
# The mismatch samples run the ends of each half of the code range only
MISMATCH_CODES = (1, 7, 8, 15)


def bandpass_codes(folder):
    """The codes the bandpass deck ran, from its every_code line; a response file of any other code is an error."""
    every = logged(folder, "every_code")
    if every not in (0, 1):
        raise SystemExit(f"{folder / 'run.log'}: every_code = {every:g}, not 0 or 1")
    codes = CODES if every else MISMATCH_CODES
    found = sorted(int(path.stem[len("response"):]) for path in folder.glob("response*.raw"))
    if found != sorted(codes):
        raise SystemExit(f"{folder}: responses of codes {found}, but the deck ran codes {list(codes)}")
    return codes


def bandpass(folder):
    table, offsets = {}, {}
    codes = bandpass_codes(folder)
    for code in codes:
        point = rawfile.read(folder / f"op{code}.raw")[0]
        spice.check_operating_point(point, f"bandpass at code {code}")
        offsets[code] = spice.dc_offsets(point)
        plot = rawfile.read(folder / f"response{code}.raw")[0]
        source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
        table[code] = response.peak(rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "v(vout)") / source)
    for code, (f0, q, gain) in table.items():
        print(f"f0_k{code}_mhz = {f0 / 1e6:.5f}")
        print(f"q_k{code} = {q:.4f}")
        print(f"gain_k{code} = {gain:.4f}")
    print_offsets(offsets)
    # Tracking is taken against code 4, which the mismatch set leaves out
    if 4 in table:
        worst_code, worst = response.worst_tracking_pct({code: row[0] for code, row in table.items()})
        print(f"f0_track_worst_code = {worst_code}")
        print(f"f0_track_error_pct = {worst:.4f}")
    worst_code, worst = response.worst_q_error_pct({code: row[1] for code, row in table.items()})
    print(f"q_worst_code = {worst_code}")
    print(f"q_error_pct = {worst:.4f}")
    worst_code, worst = response.worst_gain_error_pct({code: row[2] for code, row in table.items()})
    print(f"gain_worst_code = {worst_code}")
    print(f"gain_error_pct = {worst:.4f}")


def print_offsets(offsets):
    """DC offsets against VCM, {code: {node: volts}}, one line per node and code in mV."""
    for code, by_node in offsets.items():
        for node, offset in by_node.items():
            print(f"offset_{node}_k{code}_mv = {1e3 * offset:.2f}")


def logged(folder, name):
    """A value that the deck printed as 'name = number' in its log; exactly one such line must stand there."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", (folder / "run.log").read_text())
    if len(found) != 1:
        raise SystemExit(f"{folder / 'run.log'}: {len(found)} lines give {name}, one is needed")
    try:
        return float(found[0])
    except ValueError:
        raise SystemExit(f"{folder / 'run.log'}: {name} = {found[0]} is not a number") from None


def thd(folder):
    tone = logged(folder, "thd_tone_hz")
    plot = rawfile.read(folder / "thd.raw")[0]
    time = rawfile.vector(plot, "time")
    vin = rawfile.vector(plot, "v(vin)")
    print(f"thd_input_peak_mv = {1e3 * measure.amplitude(time, vin, tone, THD_CYCLES):.2f}")
    print(f"thd_dbc = {measure.thd_dbc(time, rawfile.vector(plot, 'v(vout)'), tone, THD_CYCLES):.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("bandpass", "thd"):
        raise SystemExit("usage: python3 -m alktrim.post bandpass|thd (in a signoff run folder)")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    {"bandpass": bandpass, "thd": thd}[argv[0]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
