"""Supply ripple at the trim tone, after the production trim, against the in-band gain."""

import argparse
import sys

import numpy as np

from . import measure, rawfile, spice, trim

RIPPLE_PEAK = 0.1
SETTLE_CYCLES, MEASURE_CYCLES = 12, 8


def ripple_at_output(setup, trim_code):
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) / trim.TONE
    body = spice.bench(trim.TRIM_CODE_K, trim_code, vdd_source=f"dc {{vdd}} sin({{vdd}} {RIPPLE_PEAK} {trim.TONE})")
    body += f".control\ntran {trim.STEP} {stop:.6g} 0 {trim.STEP}\nwrite ripple.raw v(vdd) v(vout) v(xdut.v2) v(vcm)\n.endc\n"
    setup.run("ripple", body)
    plot = rawfile.read(setup.folder / "ripple.raw")[0]
    spice.check_settled(plot, trim.TONE, MEASURE_CYCLES, "ripple measurement")
    time = rawfile.vector(plot, "time")
    supply = measure.amplitude(time, rawfile.vector(plot, "v(vdd)"), trim.TONE, MEASURE_CYCLES)
    output = measure.amplitude(time, rawfile.vector(plot, "v(vout)"), trim.TONE, MEASURE_CYCLES)
    return supply, output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--signoff", action="store_true")
    where.add_argument("--corner")
    args = parser.parse_args(argv)
    setup = spice.Setup(None if args.signoff else args.corner)

    result = trim.production_trim(setup)
    print(f"trim_code = {result.code}")
    gain = trim.sweep(setup, result.code, [trim.TRIM_CODE_K], "inband")[0][trim.TRIM_CODE_K][2]
    supply, output = ripple_at_output(setup, result.code)
    if abs(supply / RIPPLE_PEAK - 1) > 0.05:
        raise SystemExit(f"the supply carries {supply * 1e3:.1f} mV of ripple, not {RIPPLE_PEAK * 1e3:.0f} mV")
    print(f"inband_gain = {gain:.4f}")
    print(f"ripple_out_mv = {output * 1e3:.4f}")
    print(f"rejection_db = {20 * np.log10(gain * supply / output):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
