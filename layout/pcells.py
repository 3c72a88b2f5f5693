"""Writes the kit's device PCells as GDS files, one at a time (run with $PYTHON_EXE)."""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def parameters(text):
    result = {}
    for item in filter(None, text.split(",")):
        key, value = item.split("=")
        result[key] = int(value) if key == "ng" else value
    return result


def main(outdir, specs):
    # each spec is NAME:PCELL:KEY=VALUE,... and goes to OUTDIR/NAME.gds
    os.makedirs(outdir, exist_ok=True)
    for spec in specs:
        name, cell, text = spec.split(":", 2)
        layout = db.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(cell, "SG13_dev", parameters(text))
        if device is None:
            raise SystemExit(f"pcells: the kit has no PCell {cell}")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
        layout.write(os.path.join(outdir, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
