"""Glitch and settling of VOUT after the code edges of the codestep bench."""

import os
import pathlib
import sys

import numpy as np

from . import rawfile, settle, spice
from .post import logged

RAW = "codestep.raw"


def window(time, signal, start, stop):
    """The signal from start to stop, with both ends interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise settle.SettleError("time must rise and match the signal")
    if not np.all(np.isfinite(signal)):
        raise settle.SettleError("the signal holds NaN or infinite values")
    if not time[0] <= start < stop <= time[-1]:
        raise settle.SettleError(f"window {start:.4g} s to {stop:.4g} s lies outside the run "
                                 f"({time[0]:.4g} s to {time[-1]:.4g} s) or is empty")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], signal[inside], [ends[1]])))


def step(time, signal, start, stop):
    """Signed peak deviation from the value at stop, in volts, and seconds from start until the signal stays within settle.BAND."""
    time, signal = window(time, signal, start, stop)
    deviation = signal - signal[-1]
    peak = float(deviation[np.argmax(np.abs(deviation))])
    return peak, settle.settle_time(time, signal, start)


# Edge, the next edge that closes its window, and the prefix of its figures. The step at climb is not measured.
EDGES = (("up", "down", "up"), ("down", "climb", "down"), ("major_up", "major_down", "major_up"),
         ("major_down", None, "major_down"))


def report(folder):
    times = {name: 1e-6 * logged(folder, f"edge_{name}_us") for name in ("up", "down", "climb", "major_up", "major_down")}
    plot = rawfile.read(folder / RAW)[0]
    time, vout = rawfile.vector(plot, "time"), rawfile.vector(plot, "v(vout)")
    v2_offset, vout_offset = settle.end_offsets(plot)
    if not abs(v2_offset) <= spice.FALSE_STATE_OFFSET:
        raise settle.SettleError(f"V2 ends {v2_offset:+.3f} V from VCM, so the filter sits in its false state")

    glitches, settles = [], []
    for edge, closing, prefix in EDGES:
        glitch, settled = step(time, vout, times[edge], time[-1] if closing is None else times[closing])
        print(f"{prefix}_glitch_mv = {1e3 * glitch:.3f}")
        print(f"{prefix}_settle_us = {1e6 * settled:.4f}")
        glitches.append(glitch)
        settles.append(settled)
    vout_code4 = np.interp(times["down"], time, vout)
    vout_code3 = np.interp(times["climb"], time, vout)
    vout_code8 = np.interp(times["major_down"], time, vout)
    print(f"vout_step_mv = {1e3 * (vout_code4 - vout_code3):.3f}")
    print(f"vout_major_step_mv = {1e3 * (vout_code8 - vout[-1]):.3f}")
    print(f"end_offset_mv = {1e3 * max(abs(v2_offset), abs(vout_offset)):.3f}")
    print(f"glitch_mv = {1e3 * max(abs(value) for value in glitches):.3f}")
    print(f"settle_us = {1e6 * max(settles):.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m alktrim.codestep (in a signoff run folder)")
    try:
        report(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (settle.SettleError, rawfile.RawFileError) as error:
        raise SystemExit(f"codestep: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
