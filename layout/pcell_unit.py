"""Draw one IHP PCell and write it, flattened, as its own GDS. Runs under a Python with the klayout
module (arguments: device name w l ng path) or under klayout -zz -r (the same names as -rd)."""

import os
import sys

import pya

PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def draw(device, name, width, length, fingers, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(device, "SG13_dev", {"w": width, "l": length, "ng": fingers})
    if pcell is None:
        raise SystemExit(f"pcell_unit: SG13_dev has no {device}")

    unit = layout.create_cell(name)
    unit.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    unit.flatten(True)
    layout.write(path)


if "device" in globals():
    draw(device, name, w, l, ng, path)  # noqa: F821  from klayout -rd
else:
    draw(*sys.argv[1:7])
