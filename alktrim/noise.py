"""Output noise estimates of the filter from .noise: spot at f0, band total, input-referred, and attribution by part."""

import concurrent.futures
import os
import pathlib
import re
import sys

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
