"""K error of the mirror DAC placement plans under threshold gradients, written as doc/gradient.rst."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GM_ID = 8.0                 # unit operating point, 1/V
LINEAR = 1e-3 / 100.0       # V/um, 1 mV over 100 um
QUADRATIC = 1e-3 / 100.0**2  # V/um^2, 1 mV at 100 um from the centre
REFERENCE = "R"
BITS = "ABCD"               # bit 0 first
DUMMY = "x"

# OLD PLAN
# The three-bit arrays of two-finger units (P 50 um x 0.8 um in 25 um fingers,
# N 28 um x 1.4 um in 14 um fingers), with their column and row pitches in um.
OLD_PLAN = [
    "xxxxxx",
    "xCBCCx",
    "xCRABx",
    "xBARCx",
    "xCCBCx",
    "xxxxxx",
]
OLD_PITCHES = {"P": (3.66, 31.04), "N": (4.86, 20.04)}

# NEAR-SQUARE PLAN
# The four-bit arrays of near-square units (P in eight fingers of 6.25 um, N in
# four of 7 um) that were drawn as 8 x 8 grids and left, because each finger
# extracts as its own device.
NEAR_SQUARE_PLAN = [
    "xxxxxxxx",
    "xxDBDCxx",
    "xDRCBACx",
    "xDDCDDDx",
    "xDDDCDDx",
    "xCABCRDx",
    "xxCDBDxx",
    "xxxxxxxx",
]
NEAR_SQUARE_PITCHES = {"P": (10.74, 10.99), "N": (8.42, 11.74)}


def new_layout():
    """Placement plan and pitches of the drawn arrays, read from the layout script."""
    spec = importlib.util.spec_from_file_location("dac_arrays", ROOT / "layout" / "dac_arrays.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    pitches = {"P": module.pitches("alktrim_dac_parray"), "N": module.pitches("alktrim_dac_narray")}
    return module.PLAN, pitches


def positions(plan, pitch_x, pitch_y):
    """Unit centres in um from the array centre, by group, after checking the plan."""
    if not plan or any(len(row) != len(plan[0]) for row in plan):
        raise ValueError("the plan is not a rectangle")
    rows, columns = len(plan), len(plan[0])
    groups = {}
    for row_index, row in enumerate(plan):
        for column, letter in enumerate(row):
            if letter not in REFERENCE + BITS + DUMMY:
                raise ValueError(f"unknown group {letter!r} in the plan")
            x = (column - (columns - 1) / 2) * pitch_x
            y = ((rows - 1) / 2 - row_index) * pitch_y
            groups.setdefault(letter, []).append((x, y))

    bits = sum(1 for letter in BITS if letter in groups)
    if any(letter in groups for letter in BITS[bits:]):
        raise ValueError("the plan skips a bit")
    expected = {REFERENCE: 2, **{BITS[i]: 2 ** (i + 1) for i in range(bits)}}
    for letter, count in expected.items():
        found = len(groups.get(letter, []))
        if found != count:
            raise ValueError(f"group {letter} has {found} units, not {count}")
    groups.pop(DUMMY, None)
    return groups


def k_errors(plan, pitches, field, gm_id=GM_ID):
    """|K/code - 1| at every code, K taken as the mean of the P and N arrays.

    field(x, y) is the threshold shift in volts at a unit centre, and a unit's
    current moves by -gm_id times it."""
    ratios = []
    for pitch_x, pitch_y in pitches.values():
        groups = positions(plan, pitch_x, pitch_y)
        current = {letter: [1 - gm_id * field(x, y) for x, y in points] for letter, points in groups.items()}
        reference = sum(current[REFERENCE]) / len(current[REFERENCE])
        bits = len(groups) - 1
        by_code = []
        for code in range(1, 2 ** bits):
            selected = [value for i in range(bits) if code >> i & 1 for value in current[BITS[i]]]
            by_code.append(sum(selected) / (len(selected) * reference))
        ratios.append(by_code)
    return [abs(sum(values) / len(values) - 1) for values in zip(*ratios)]


FIELDS = {
    "linear x": lambda x, y: LINEAR * x,
    "linear y": lambda x, y: LINEAR * y,
    "quadratic": lambda x, y: QUADRATIC * (x * x + y * y),
}


def table(plans):
    """Rows of code and percent errors, every field for each plan in turn.

    A plan with fewer bits leaves its cells empty above its last code."""
    errors = [{name: k_errors(plan, pitches, field) for name, field in FIELDS.items()}
              for plan, pitches in plans]
    codes = max(len(error["quadratic"]) for error in errors)
    rows = []
    for code in range(1, codes + 1):
        row = [str(code)]
        for error in errors:
            row += [f"{100 * error[name][code - 1]:.4f}" if code <= len(error[name]) else "" for name in FIELDS]
        rows.append(row)
    return rows


def rst_table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def report(new_plan, new_pitches):
    plans = [("drawn", new_plan, new_pitches), ("near-square", NEAR_SQUARE_PLAN, NEAR_SQUARE_PITCHES),
             ("old", OLD_PLAN, OLD_PITCHES)]
    summary = [["plan", "bits", "grid", "P pitch (um)", "N pitch (um)"]]
    for name, plan, pitches in plans:
        bits = len(positions(plan, 1.0, 1.0)) - 1
        summary.append([name, str(bits), f"{len(plan[0])} x {len(plan)}"]
                       + [f"{pitches[side][0]:.2f} x {pitches[side][1]:.2f}" for side in ("P", "N")])
    heading = [["code"] + [f"{name}, {field}" for name, _, _ in plans for field in FIELDS]]
    lines = [
        "Mirror DAC arrays under threshold gradients",
        "===========================================",
        "",
        "This page is generated by ``make gradient`` (``python -m alktrim.gradient``) from the placement",
        "plans and pitches in layout/dac_arrays.py and alktrim/gradient.py. Do not edit it by hand.",
        "",
        "The drawn plan is the 18 x 4 grid of two-finger units in layout/dac_arrays.py. The near-square",
        "plan is the 8 x 8 grid of eight-finger (P) and four-finger (N) units that was drawn before it",
        "and left, because Magic extracts every finger as a device, which made the extracted filter",
        "too slow to simulate in CI. The old plan is the three-bit 6 x 6 grid.",
        "",
        "Each unit's threshold moves by a field taken at its centre, and its current by gm/ID",
        f"({GM_ID:g} /V) times that shift. K is the selected current over the code times the reference",
        "current per unit, averaged over the P and N arrays. The linear fields are 1 mV per 100 um along",
        "x or y, and the quadratic field is 1 mV at 100 um from the array centre. The figures are",
        "|K/code - 1| in percent, from the plans alone (model, no simulation). Pitches are column by row.",
        "",
    ]
    rows = table([(plan, pitches) for _, plan, pitches in plans])
    lines += rst_table(summary) + [""] + rst_table(heading + rows)
    return "\n".join(lines) + "\n"


def main():
    plan, pitches = new_layout()
    sys.stdout.write(report(plan, pitches))


if __name__ == "__main__":
    main()
