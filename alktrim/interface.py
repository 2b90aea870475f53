"""The filter at code 4 after one trim, with the pin conditions that an integrator may change."""

import argparse
import math
import sys

from . import rawfile, response, spice, trim

# Each case changes one pin condition of the test fixture from the trim's own (10 uA, 1 kOhm, 2 pF)
CASES = {
    "nominal": {},
    "iref_9ua": {"iref": 9e-6},
    "iref_11ua": {"iref": 11e-6},
    "source_0_ohm": {"source": 0.0},
    "load_5pf": {"load": "5p"},
}
CODE = trim.TRIM_CODE_K


def case_response(setup, trim_code, name, fixture):
    """f0, Q and gain at code 4 with one fixture, and the operating point: ((f0, q, gain), plot)."""
    body = spice.bench(CODE, trim_code, signal="dc 0 ac 1", **fixture)
    control = ["set filetype=binary", "ac dec 200 200k 10meg", f"write {name}.raw v(vout) v(sig) v(mid)",
               "setplot previous", f"write {name}op.raw v(iref) v(xdut.v1) v(xdut.v2) v(vout) v(vcm)"]
    setup.run(name, body + ".control\n" + "\n".join(control) + "\n.endc\n")
    point = rawfile.read(setup.folder / f"{name}op.raw")[0]
    spice.check_operating_point(point, f"{name} at code {CODE}")
    plot = rawfile.read(setup.folder / f"{name}.raw")[0]
    source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
    return response.peak(rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "v(vout)") / source), point


def code_zero(setup, trim_code):
    """VOUT and V2 against VCM at code 0, in volts, and the pass band of what gets through: (offsets, edges)."""
    body = spice.bench(0, trim_code, signal="dc 0 ac 1")
    control = ["set filetype=binary", "ac dec 50 1k 20meg", "write code0.raw v(vout) v(sig) v(mid)",
               "setplot previous", "write code0op.raw v(xdut.v1) v(xdut.v2) v(vout) v(vcm)"]
    setup.run("code0", body + ".control\n" + "\n".join(control) + "\n.endc\n")

    # V2 parks below the Y window at code 0, so no operating-point guard applies here
    offsets = spice.dc_offsets(rawfile.read(setup.folder / "code0op.raw")[0])
    plot = rawfile.read(setup.folder / "code0.raw")[0]
    source = rawfile.vector(plot, "v(sig)") - rawfile.vector(plot, "v(mid)")
    edges = response.band_edges(rawfile.vector(plot, "frequency").real, rawfile.vector(plot, "v(vout)") / source)
    return offsets, edges


def worst_shift_pct(nominal, by_case):
    """|value / nominal - 1| in percent, the case that moves most: (case, shift)."""
    if not nominal > 0 or not by_case:
        raise response.ResponseError(f"no shift can be taken against {nominal} over {by_case}")
    shifts = {case: 100 * abs(value / nominal - 1) for case, value in by_case.items()}
    if not all(math.isfinite(shift) for shift in shifts.values()):
        raise response.ResponseError(f"a case holds no finite value: {by_case}")
    case = max(shifts, key=shifts.get)
    return case, shifts[case]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.where_arguments(parser)
    args = parser.parse_args(argv)
    setup = spice.Setup(None if args.signoff else args.corner)

    # TRIM AT 10 UA
    result = trim.production_trim(setup)
    print(f"trim_code = {result.code}")
    if result.out_of_range:
        print(f"interface: zero phase lies beyond the {result.out_of_range} end of the trim range", file=sys.stderr)

    # CODE 4 UNDER EACH PIN CONDITION
    found = {}
    for case, fixture in CASES.items():
        (f0, q, gain), point = case_response(setup, result.code, f"interface_{case}", fixture)
        found[case] = (f0, q, gain)
        print(f"f0_{case}_mhz = {f0 / 1e6:.5f}")
        print(f"q_{case} = {q:.4f}")
        print(f"gain_{case} = {gain:.4f}")
        print(f"iref_pin_{case}_v = {rawfile.vector(point, 'v(iref)')[0].real:.4f}")
    nominal = found.pop("nominal")
    for index, name in enumerate(("f0", "q", "gain")):
        case, shift = worst_shift_pct(nominal[index], {case: values[index] for case, values in found.items()})
        print(f"interface: {name} moves most with {case}")
        print(f"{name}_shift_pct = {shift:.4f}")

    # CODE 0
    offsets, (gain, f_low, f_high) = code_zero(setup, result.code)
    print(f"code0_vout_offset_mv = {1e3 * offsets['vout']:.1f}")
    print(f"code0_v2_offset_mv = {1e3 * offsets['v2']:.1f}")
    print(f"code0_gain = {gain:.4f}")
    print(f"code0_f_low_khz = {f_low / 1e3:.2f}")
    print(f"code0_f_high_mhz = {f_high / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
