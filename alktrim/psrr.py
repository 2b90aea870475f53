"""Supply ripple at the trim tone, after the production trim, against the in-band gain."""

import argparse
import itertools
import sys

import numpy as np

from . import measure, rawfile, spice, trim

RIPPLE_PEAK = 0.1
SETTLE_CYCLES, MEASURE_CYCLES = 12, 8
# 4 ns steps read the rejection within 0.01 dB of 2 ns steps at slow_cold
STEP = "4n"


def ripple_at_output(setup, trim_code, vdd=None, temp=None, name="ripple", quiet_mid=False):
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) / trim.TONE
    body = spice.bench(trim.TRIM_CODE_K, trim_code, vdd_source=f"dc {{vdd}} sin({{vdd}} {RIPPLE_PEAK} {trim.TONE})",
                       quiet_mid=quiet_mid)
    body += f".control\ntran {STEP} {stop:.6g} 0 {STEP}\nwrite {name}.raw v(vdd) v(vout) v(xdut.v2) v(vcm)\n.endc\n"
    setup.run(name, body, vdd, temp)
    plot = rawfile.read(setup.folder / f"{name}.raw")[0]
    spice.check_settled(plot, trim.TONE, MEASURE_CYCLES, f"{name} measurement")
    time = rawfile.vector(plot, "time")
    supply = measure.amplitude(time, rawfile.vector(plot, "v(vdd)"), trim.TONE, MEASURE_CYCLES)
    output = measure.amplitude(time, rawfile.vector(plot, "v(vout)"), trim.TONE, MEASURE_CYCLES)
    if abs(supply / RIPPLE_PEAK - 1) > 0.05:
        raise SystemExit(f"{name}: the supply carries {supply * 1e3:.1f} mV of ripple, not {RIPPLE_PEAK * 1e3:.0f} mV")
    return supply, output


def rejection(setup, trim_code, vdd=None, temp=None, tag=""):
    """In-band gain at f0, ripple at VOUT in volts and the rejection in dB, at one supply and temperature."""
    gain = trim.sweep(setup, trim_code, [trim.TRIM_CODE_K], f"inband{tag}", vdd, temp)[0][trim.TRIM_CODE_K][2]
    supply, output = ripple_at_output(setup, trim_code, vdd, temp, f"ripple{tag}")
    return gain, output, 20 * np.log10(gain * supply / output)


def end_tag(temp, vdd):
    """Figure suffix of one supply and temperature end, such as m40c_3v0 or 105c_3v6."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd:.1f}".replace(".", "v")


def worst_end(rejections):
    """The end with the least rejection: ((temp, vdd), dB) from {(temp, vdd): dB}."""
    if not rejections or not all(np.isfinite(value) for value in rejections.values()):
        raise ValueError(f"no finite rejection among {rejections}")
    return min(rejections.items(), key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.where_arguments(parser)
    parser.add_argument("--temps", type=float, nargs="+", help="measure at these temperatures after one trim")
    parser.add_argument("--vdds", type=float, nargs="+", help="and at these supplies")
    parser.add_argument("--quiet-source", action="store_true",
                        help="measure the ripple again with VIN's DC from a quiet VDD/2 source instead of the VCM pin")
    args = parser.parse_args(argv)
    if bool(args.temps) != bool(args.vdds):
        parser.error("--temps and --vdds go together")
    if args.temps and args.quiet_source:
        parser.error("--quiet-source measures at the corner's own supply and temperature only")
    setup = spice.Setup(None if args.signoff else args.corner)

    result = trim.production_trim(setup)
    print(f"trim_code = {result.code}")

    # A tester trims its die once and then takes it to each temperature, so the ends share one trim.
    if args.temps:
        rejections = {}
        for temp, vdd in itertools.product(args.temps, args.vdds):
            tag = end_tag(temp, vdd)
            gain, output, rejections[temp, vdd] = rejection(setup, result.code, vdd, temp, f"_{tag}")
            print(f"inband_gain_{tag} = {gain:.4f}")
            print(f"ripple_out_{tag}_mv = {output * 1e3:.4f}")
            print(f"rejection_{tag}_db = {rejections[temp, vdd]:.3f}")
        (temp, vdd), worst = worst_end(rejections)
        print(f"worst_temp = {temp:g}")
        print(f"worst_vdd = {vdd:g}")
        print(f"rejection_db = {worst:.3f}")
        return 0

    gain, output, value = rejection(setup, result.code)
    print(f"inband_gain = {gain:.4f}")
    print(f"ripple_out_mv = {output * 1e3:.4f}")
    print(f"rejection_db = {value:.3f}")

    # The VCM pin carries part of the ripple, and VIN riding on it cancels some of it at VOUT.
    if args.quiet_source:
        supply, output = ripple_at_output(setup, result.code, name="ripple_quiet", quiet_mid=True)
        print(f"ripple_out_quiet_mv = {output * 1e3:.4f}")
        print(f"rejection_quiet_db = {20 * np.log10(gain * supply / output):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
