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
STRIP = 1.6         # Metal5 under each row of TopVia1 in the series array
TOP_VIA = 0.42      # TopVia1 size and space (TV1.a, TV1.b)


def rows(name):
    size = SIZES[name]
    if size["m"] % COLUMNS:
        raise SystemExit(f"layout: {name} has m={size['m']}, which does not fill {COLUMNS} columns")
    return size["m"] // COLUMNS


def top_via_row(frame, x0, x1, y, net):
    """A row of TopVia1 cuts from x0 to x1, its lower edge at y."""
    count = int((x1 - x0 - TOP_VIA) // (2 * TOP_VIA)) + 1
    for index in range(count):
        x = x0 + index * 2 * TOP_VIA
        frame.box("topvia1", x, y, x + TOP_VIA, y + TOP_VIA, net)


def build():
    unit = SIZES["XC1"]
    if (SIZES["XC2"]["w"], SIZES["XC2"]["l"]) != (unit["w"], unit["l"]):
        raise SystemExit("layout: both banks must use the same MIM unit")
    resistor = SIZES["XRD"]
    if resistor["m"] != COLUMNS:
        raise SystemExit(f"layout: XRD needs one resistor for each of the {COLUMNS} columns")
    series = SIZES["XRS"]
    if series["m"] % COLUMNS:
        raise SystemExit(f"layout: XRS has m={series['m']}, which does not fill {COLUMNS} columns")
    mim = f"cmim_w{unit['w']:g}_l{unit['l']:g}"
    rsil = f"rsil_w{resistor['w']:g}_l{resistor['l']:g}"
    rsil_series = f"rsil_w{series['w']:g}_l{series['l']:g}"
    if rsil_series == rsil:
        raise SystemExit("layout: XRS and XRD need different sizes, as each size is one PCell")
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

    # series array above the damped bank, the rail's strip below it and the pin's above
    # Each head gets a metal-1 pad for two rows of Via1, so its cuts carry at least what its contacts do.
    rail_bottom = top + PLATE + PLATE_GAP
    rail_top = rail_bottom + STRIP
    y_series = rail_top + 1.0
    series_length = series["l"]
    pin_bottom = y_series + series_length + 1.0
    pin_top = pin_bottom + STRIP
    per_column = series["m"] // COLUMNS
    for column in range(COLUMNS):
        for index in range(per_column):
            centre = column * pitch_x + unit["w"] * (2 * index + 1) / (2 * per_column)
            x_res = snap(centre - series["w"] / 2)
            x_end = x_res + series["w"]
            frame.cell(rsil_series, x_res, y_series)
            heads = (("VDDPA", (-0.88, -0.07), (rail_top - 0.9, rail_top)),
                     ("PIN", (series_length + 0.07, series_length + 0.88), (pin_bottom, pin_bottom + 0.9)))
            for net, metal1, stack in heads:
                low, high = y_series + metal1[0], y_series + metal1[1]
                frame.box("m1", x_res + 0.02, low, x_end - 0.02, high, net)
                frame.cuts("via1", x_res + 0.15, low + 0.05, x_end - 0.15, high - 0.05, net)
                frame.box("m2", x_res, min(low, stack[0]), x_end, max(high, stack[1]), net)
                frame.stack("m2", "m5", x_res, stack[0], x_end, stack[1], net)

    frame.box("m5", -PLATE, rail_bottom, width + PLATE, rail_top, "VDDPA")
    top_via_row(frame, 0.6, width - 0.6, rail_bottom + 0.15, "VDDPA")
    frame.box("m5", -PLATE, pin_bottom, width + PLATE, pin_top, "PIN")
    top_via_row(frame, 0.6, width - 0.6, pin_top - 0.15 - TOP_VIA, "PIN")
    frame.box("tm1", 0.09, pin_top - 1.1, width - 0.09, pin_top + 0.7, "PIN")

    # one TopMetal1 sheet joins the top plates and the rail's strip, set in from the outer MIM
    # edges like the PCell's own
    frame.box("tm1", 0.09, 0.09, width - 0.09, rail_bottom + 0.15 + TOP_VIA + 0.5, "VDDPA")

    frame.label("tm1", width / 2, direct_top / 2, "VDDPA")
    frame.label("tm1", width / 2, pin_top - 0.2, "PIN")
    frame.label("m5", width / 2, -PLATE - TERMINAL / 2, "VSS")
    specs = {mim: f"cmim:w={unit['w']:g}u,l={unit['l']:g}u",
             rsil: f"rsil:w={resistor['w']:g}u,l={resistor['l']:g}u",
             rsil_series: f"rsil:w={series['w']:g}u,l={series['l']:g}u",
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
