"""Draw one IHP PCell with the klayout module and write it, flattened, as its own GDS."""

import os
import sys

import klayout.db as db

PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main():
    device, name, width, length, fingers, path = sys.argv[1:7]
    layout = db.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(device, "SG13_dev", {"w": width, "l": length, "ng": fingers})
    if pcell is None:
        sys.exit(f"pcell_unit: SG13_dev has no {device}")

    unit = layout.create_cell(name)
    unit.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    unit.flatten(True)
    layout.write(path)


if __name__ == "__main__":
    main()
