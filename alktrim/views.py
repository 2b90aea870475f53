"""f0 at code 4 of the committed include against the filter that signs off, at the same trim code."""

import argparse
import copy
import pathlib
import re
import sys

from . import spice, trim

VIEW_CODE = 4
VIEW_TRIM = 16
INCLUDE = spice.ROOT / "alktrimbandpass.inc"


def gap_pct(f0_include, f0_signoff):
    """|f0 of the include / f0 of the signed-off netlists - 1| in percent."""
    if not (f0_include > 0 and f0_signoff > 0):
        raise ValueError(f"f0 must be positive in both views, not {f0_include} and {f0_signoff}")
    return 100 * abs(f0_include / f0_signoff - 1)


def include_view(setup):
    """The same corner and run folder, with the macro read from alktrimbandpass.inc alone."""
    view = copy.copy(setup)
    view.netlist = [f'.include "{INCLUDE}"']
    return view


def extracted_include(cells, target):
    """An include of the macro with its drawn cells as signoff extracted them, beside the leaves it simulated.

    cells is the cells.spice of a signoff run; it must define every leaf and say which came from Magic.
    """
    cells, target = pathlib.Path(cells), pathlib.Path(target)
    text = cells.read_text()
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", text))
    missing = [leaf for leaf in spice.LEAVES if leaf not in defined]
    if missing:
        raise ValueError(f"{cells} defines no {', '.join(missing)}")
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted by Magic", text)
    if not extracted:
        raise ValueError(f"{cells} holds no extracted cell, so it is not the signed-off view")
    target.parent.mkdir(parents=True, exist_ok=True)
    copy_path = target.with_name(target.stem + "_cells.spice")
    copy_path.write_text(text)
    parents = [f".include {spice.ROOT / 'spice' / parent}.spice" for parent in spice.PARENTS]
    lines = [f"* Written by python3 -m alktrim.views from {cells}; extracted: {', '.join(extracted)}",
             f".include {copy_path}"] + parents
    target.write_text("\n".join(lines) + "\n")
    return extracted


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["extracted-include"]:
        if len(argv) != 3:
            raise SystemExit("usage: python3 -m alktrim.views extracted-include CELLS TARGET")
        print(f"extracted cells: {', '.join(extracted_include(*argv[1:]))}")
        return 0
    parser = argparse.ArgumentParser(description=__doc__)
    spice.where_arguments(parser)
    args = parser.parse_args(argv)
    setup = spice.Setup(None if args.signoff else args.corner)

    found = {}
    for name, view in (("signoff", setup), ("include", include_view(setup))):
        table, _ = trim.sweep(view, VIEW_TRIM, [VIEW_CODE], f"view_{name}")
        f0, q, gain = table[VIEW_CODE]
        found[name] = f0
        print(f"f0_{name}_mhz = {f0 / 1e6:.5f}")
        print(f"q_{name} = {q:.4f}")
        print(f"gain_{name} = {gain:.4f}")
    print(f"view_gap_pct = {gap_pct(found['include'], found['signoff']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.main_guard(main))
