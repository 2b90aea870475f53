"""Production trim at code 4, then the response at every code."""

import argparse
import sys

import numpy as np

from . import measure, post, rawfile, response, search, spice

TONE = 1.94e6
TRIM_CODE_K = 4
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
TONE_PEAK = 0.05
# The envelope settles with Q/(pi f0), about 0.6 cycles at code 4. Three and three cycles read
# within 0.06 deg of eight and eight at tt (trim 15 and 16), and 2 ns steps within 0.03 deg of
# 1 ns; one code is about 4 deg.
SETTLE_CYCLES, MEASURE_CYCLES = 3, 3
STEP = "2n"
CODES = list(range(1, 16))


def tone_phase(setup, trim):
    """One tester measurement: the phase of VOUT against VIN at the tone, after the filter settles."""
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) / TONE
    name = f"trim{trim:02d}"
    body = spice.bench(TRIM_CODE_K, trim, signal=f"sin(0 {TONE_PEAK} {TONE})")
    body += f".control\ntran {STEP} {stop:.6g} 0 {STEP}\nwrite {name}.raw v(vin) v(vout) v(xdut.v2) v(vcm)\n.endc\n"
    setup.run(name, body, TRIM_VDD, TRIM_TEMP)
    plot = rawfile.read(setup.folder / f"{name}.raw")[0]
    spice.check_settled(plot, TONE, MEASURE_CYCLES, f"trim measurement at code {trim}")
    time = rawfile.vector(plot, "time")
    return measure.phase_deg(time, rawfile.vector(plot, "v(vin)"), rawfile.vector(plot, "v(vout)"), TONE, MEASURE_CYCLES)


def production_trim(setup):
    return search.search(lambda trim: tone_phase(setup, trim), search.AIM)


def sweep(setup, trim, codes, name="response", vdd=None, temp=None):
    """AC response VOUT/VIN source at each code: {code: (f0, Q, gain)}, at the corner's supply and temperature or at the ones given."""
    body = spice.bench(codes[0], trim, signal="dc 0 ac 1")
    control = ["set filetype=binary"]
    for code in codes:
        # A fresh operating point for every code: after alter alone, ngspice can start from the
        # previous code's solution and settle on a false one with V2 near 1.0 V at slow_cold.
        control += [f"alterparam k{bit}_level={(code >> bit) & 1}" for bit in range(4)]
        # keepopinfo leaves the AC's own operating point in the plot before it, so no second op is solved
        control += ["reset", "ac dec 200 200k 10meg", f"write {name}{code}.raw v(vout) v(sig) v(mid)",
                    "setplot previous", f"write {name}{code}op.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm)"]
    setup.run(name, body + ".control\n" + "\n".join(control) + "\n.endc\n", vdd, temp)
    found, offsets = {}, {}
    for code in codes:
        point = rawfile.read(setup.folder / f"{name}{code}op.raw")[0]
        spice.check_operating_point(point, f"{name} at code {code}")
        offsets[code] = spice.dc_offsets(point)
        plot = rawfile.read(setup.folder / f"{name}{code}.raw")[0]
        source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
        found[code] = response.peak(rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "v(vout)") / source)
    return found, offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.where_arguments(parser)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES, choices=CODES, metavar="CODE",
                        help="the K codes of the response after the trim, every code unless given")
    args = parser.parse_args(argv)
    setup = spice.Setup(None if args.signoff else args.corner)
    codes = sorted(set(args.codes))
    if TRIM_CODE_K not in codes:
        parser.error(f"the codes must hold the trim code {TRIM_CODE_K}")

    result = production_trim(setup)
    for code, phase in result.readings:
        print(f"trim reading: code {code:2d}, phase {phase:+.3f} deg")
    print(f"trim_code = {result.code}")
    print(f"trim_last_phase_deg = {result.last_phase:.4f}")
    print(f"trim_crossing_code = {result.crossing:.3f}")
    print(f"trim_aim_codes = {result.aim:.3f}")
    print(f"trim_out_of_range = {({'low': -1, 'high': 1}).get(result.out_of_range, 0)}")
    if result.out_of_range:
        print(f"trim: zero phase lies beyond the {result.out_of_range} end of the trim range", file=sys.stderr)

    table, offsets = sweep(setup, result.code, codes)
    for code in codes:
        f0, q, gain = table[code]
        print(f"f0_k{code}_mhz = {f0 / 1e6:.5f}")
        print(f"q_k{code} = {q:.4f}")
        print(f"gain_k{code} = {gain:.4f}")
    post.print_offsets(offsets)
    f0s = {code: table[code][0] for code in codes}
    print(f"f0_error_pct = {100 * abs(f0s[TRIM_CODE_K] / TONE - 1):.4f}")
    worst_code, worst = response.worst_error_pct(f0s)
    print(f"f0_all_worst_code = {worst_code}")
    print(f"f0_all_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
