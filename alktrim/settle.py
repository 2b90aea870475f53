"""Settling time and end state of VOUT and V2 in a start-up or recovery transient."""

import os
import pathlib
import sys

import numpy as np

from . import rawfile
from .post import logged

BAND = 0.01
RAW = "settle.raw"
FIGURES = ("settle_us", "recovery_us")


class SettleError(Exception):
    pass


def settle_time(time, signal, start, band=BAND):
    """Seconds from start until signal stays within band of its last value; zero if it never leaves after start."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise SettleError("time must rise and match the signal")
    if not np.all(np.isfinite(signal)):
        raise SettleError("the signal holds NaN or infinite values")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"the count starts at {start:.4g} s, outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    excess = np.abs(signal - signal[-1])
    outside = np.flatnonzero(excess > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # Linear crossing of the band between the last sample outside it and the next
    share = (excess[last] - band) / (excess[last] - excess[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, crossing - start)


def end_offsets(plot):
    """V2 and VOUT against VCM at the last sample, in volts."""
    vcm = rawfile.vector(plot, "v(vcm)")[-1]
    return rawfile.vector(plot, "v(xdut.v2)")[-1] - vcm, rawfile.vector(plot, "v(vout)")[-1] - vcm


def report(folder, figure):
    """Print the settling figure and the end offsets of the run in folder."""
    start = 1e-6 * logged(folder, "settle_from_us")
    plot = rawfile.read(folder / RAW)[0]
    time, vout = rawfile.vector(plot, "time"), rawfile.vector(plot, "v(vout)")
    v2_offset, vout_offset = end_offsets(plot)
    print(f"{figure} = {1e6 * settle_time(time, vout, start):.4f}")
    print(f"vout_final = {vout[-1]:.5f}")
    print(f"v2_end_offset_mv = {1e3 * v2_offset:.3f}")
    print(f"vout_end_offset_mv = {1e3 * vout_offset:.3f}")
    print(f"end_offset_mv = {1e3 * max(abs(v2_offset), abs(vout_offset)):.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        raise SystemExit(f"usage: python3 -m alktrim.settle {'|'.join(FIGURES)} (in a signoff run folder)")
    try:
        report(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), argv[0])
    except (SettleError, rawfile.RawFileError) as error:
        raise SystemExit(f"settle: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
