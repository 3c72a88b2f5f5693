"""Draws pa_decap, the output pairs' supply decoupling (python3 layout/pa_decap.py OUT.gds)."""
import sys
from pathlib import Path

from geometry import Drawing, Frame, read_sizes, snap
from write import pcells, report_conflicts, write

ROOT = Path(__file__).resolve().parent.parent
SIZES = read_sizes([ROOT / "circuits" / "pa_decap.sp"])

COLUMNS = 4
MIM_GAP = 2.0       # between units, over MIM.b
PLATE = 0.6         # Metal5 beyond each MIM (MIM.c)
PLATE_GAP = 1.0     # between the two banks' Metal5, over M5.f
TAP_GAP = 2.0       # substrate tap to the resistor's blocking layer
TERMINAL = 6.0      # VSS strip below the array
PAD = 1.5           # metal-2 pad on each resistor head, down or up from its contacts


def rows(name):
    size = SIZES[name]
    if size["m"] % COLUMNS:
        raise SystemExit(f"layout: {name} has m={size['m']}, which does not fill {COLUMNS} columns")
    return size["m"] // COLUMNS


def build():
    unit = SIZES["XC1"]
    if (SIZES["XC2"]["w"], SIZES["XC2"]["l"]) != (unit["w"], unit["l"]):
        raise SystemExit("layout: both banks must use the same MIM unit")
    resistor = SIZES["XRD"]
    if resistor["m"] != COLUMNS:
        raise SystemExit(f"layout: XRD needs one resistor for each of the {COLUMNS} columns")
    mim = f"cmim_w{unit['w']:g}_l{unit['l']:g}"
    rsil = f"rsil_w{resistor['w']:g}_l{resistor['l']:g}"
    pitch_x = unit["w"] + MIM_GAP
    pitch_y = unit["l"] + MIM_GAP
    width = COLUMNS * pitch_x - MIM_GAP

    drawing = Drawing()
    frame = Frame(drawing)

    # direct bank, bottom plates on VSS
    direct_top = rows("XC1") * pitch_y - MIM_GAP
    for row in range(rows("XC1")):
        for column in range(COLUMNS):
            frame.cell(mim, column * pitch_x, row * pitch_y)

    # damping resistors, one under each column, across the gap between the banks' plates
    # The low head goes to VSS and the high head to the damped bank's bottom plates (DAMP).
    y_res = direct_top + PLATE + PAD + 0.9
    length = resistor["l"]
    for column in range(COLUMNS):
        x_res = snap(column * pitch_x + (unit["w"] - resistor["w"]) / 2)
        x_end = x_res + resistor["w"]
        frame.cell(rsil, x_res, y_res)
        for net, head, pad in (("VSS", -0.33, (-PAD, -0.07)), ("DAMP", length + 0.07, (length + 0.07, length + PAD))):
            frame.box("m2", x_res, y_res + pad[0], x_end, y_res + pad[1], net)
            frame.cuts("via1", x_res + 0.15, y_res + head + 0.035, x_end - 0.15, y_res + head + 0.225, net)
            low = pad[0] + 0.05 if net == "VSS" else pad[1] - 0.95
            frame.stack("m2", "m5", x_res, y_res + low, x_end, y_res + low + 0.9, net)

        # substrate tap for the resistors' body terminal
        x_tap = x_res - TAP_GAP - 1.0
        y_tap = y_res - PAD
        frame.cell("ptap", x_tap, y_tap)
        frame.cuts("via1", x_tap + 0.15, y_tap + 0.15, x_tap + 0.85, y_tap + 0.85, "VSS")
        frame.box("m2", x_tap + 0.1, y_tap + 0.1, x_res + 0.1, y_tap + 0.9, "VSS")

    # damped bank, bottom plates on DAMP
    damped_bottom = snap(y_res + length + PAD + PLATE + 1.0)
    for row in range(rows("XC2")):
        for column in range(COLUMNS):
            frame.cell(mim, column * pitch_x, damped_bottom + row * pitch_y)
    top = damped_bottom + rows("XC2") * pitch_y - MIM_GAP

    # bottom plates, with the VSS terminal strip below the array
    vss_top = y_res + 2.0
    frame.box("m5", -PLATE, -PLATE - TERMINAL, width + PLATE, vss_top, "VSS")
    frame.box("m5", -PLATE, vss_top + PLATE_GAP, width + PLATE, top + PLATE, "DAMP")

    # one TopMetal1 sheet joins the top plates, set in from the outer MIM edges like the PCell's own
    frame.box("tm1", 0.09, 0.09, width - 0.09, top - 0.09, "VDDPA")

    frame.label("tm1", width / 2, direct_top / 2, "VDDPA")
    frame.label("m5", width / 2, -PLATE - TERMINAL / 2, "VSS")
    specs = {mim: f"cmim:w={unit['w']:g}u,l={unit['l']:g}u",
             rsil: f"rsil:w={resistor['w']:g}u,l={resistor['l']:g}u",
             "ptap": "ptap1:w=1u,l=1u"}
    return drawing, specs


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: pa_decap.py OUT.gds")
    out = Path(argv[1])
    drawing, specs = build()
    found = report_conflicts(drawing)
    if found:
        raise SystemExit(f"layout: {found} spacing conflicts between nets")
    # its own PCell folder, so it can be made beside the core without sharing a file
    library = pcells(drawing, specs, out.parent / "pcells" / "pa_decap")
    write(drawing, library, "pa_decap", out)


if __name__ == "__main__":
    main(sys.argv)
