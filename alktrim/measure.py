"""Tone measurements over whole cycles of a transient."""

import numpy as np

POINTS_PER_CYCLE = 256


class MeasureError(Exception):
    pass


def window(time, cycles, frequency):
    """Start and stop of the last whole cycles of the run."""
    stop = time[-1]
    start = stop - cycles / frequency
    if cycles < 1 or start < time[0]:
        raise MeasureError(f"the run ({time[-1] - time[0]:.3g} s) holds fewer than {cycles} cycles at {frequency:.4g} Hz")
    return start, stop


def phasor(time, signal, frequency, cycles, harmonic=1):
    """Complex amplitude of one harmonic, from a DFT over whole cycles resampled to a uniform grid."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the signal")
    start, stop = window(time, cycles, frequency)
    count = cycles * POINTS_PER_CYCLE
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    turn = np.exp(-2j * np.pi * harmonic * frequency * (grid - start))
    return 2 * np.mean(samples * turn)


def average(time, signal, frequency, cycles):
    """DC level over the same whole cycles."""
    return float(phasor(time, signal, frequency, cycles, harmonic=0).real / 2)


def phase_deg(time, vin, vout, frequency, cycles):
    """Phase of vout against vin at the tone, in degrees, within (-180, 180]."""
    reference, response = phasor(time, vin, frequency, cycles), phasor(time, vout, frequency, cycles)
    if abs(reference) == 0:
        raise MeasureError("the input holds no tone")
    angle = np.degrees(np.angle(response / reference))
    return 180.0 if angle == -180.0 else float(angle)


def amplitude(time, signal, frequency, cycles):
    return float(abs(phasor(time, signal, frequency, cycles)))


def thd_dbc(time, signal, frequency, cycles, harmonics=9):
    """Harmonics 2 to N against the fundamental, in dBc."""
    fundamental = abs(phasor(time, signal, frequency, cycles))
    if fundamental == 0:
        raise MeasureError("the signal holds no fundamental")
    rest = np.sqrt(sum(abs(phasor(time, signal, frequency, cycles, order)) ** 2 for order in range(2, harmonics + 1)))
    return float(20 * np.log10(max(rest, 1e-300) / fundamental))
