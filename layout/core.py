"""Draws the core cell: both branches' drivers and output pairs (python3 layout/core.py OUT.gds)."""
import re
import sys
from pathlib import Path

from geometry import Drawing, Frame, Mos, draw_mos, pin, read_sizes, snap, PITCH, GATE
from write import pcells, report_conflicts, write

ROOT = Path(__file__).resolve().parent.parent
SIZES = read_sizes([ROOT / "circuits" / name for name in ("drv.sp", "pa_stage.sp", "core.sp")])

RAIL = 1.0          # supply rail width
TRACK = 0.4         # signal track width
TRACK_PITCH = 0.8
ROW_GAP = 1.3       # active top to the next row's active bottom, less its finger
D_STRAP = 0.8       # drain straps of the output pair, about 1.2 mA/um rms at typical
SPLIT = 1.2         # half the gap between the N and the P column
LOGIC_GAP = 1.7     # between logic devices, for two gate stubs
PARK_GAP = 0.3      # between the two branches' PARK tracks on the centre line


def finger(name, parts=1):
    """Finger width and the fingers of each of 'parts' equal pieces of a schematic device."""
    size = SIZES[name]
    if size["ng"] % parts:
        raise SystemExit(f"layout: {name} has ng={size['ng']}, which does not split into {parts} equal parts")
    return snap(size["w"] / size["ng"]), size["ng"] // parts


def mos(name, kind, gates, stripes, low):
    """A device of the schematic drawn whole, with its own finger width and length."""
    return Mos(kind, finger(name)[0], gates, stripes, low, SIZES[name]["l"])


def alternate(ng, source, drain):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def inverter_row(name_n, name_p, gate, out, source_n, source_p):
    """N and P devices of one chain stage, drains on the high band."""
    n_finger, n_ng = finger(name_n)
    p_finger, p_ng = finger(name_p)
    n = Mos("n", n_finger, [gate] * n_ng, alternate(n_ng, source_n, out), source_n)
    p = Mos("p", p_finger, [gate] * p_ng, alternate(p_ng, source_p, out), source_p)
    return n, p


class Router:
    """Vertical metal-3 drops from metal-2 pins to horizontal metal-4 tracks, in one frame."""

    def __init__(self, frame):
        self.frame = frame

    def drop(self, net, x, y_pin, y_track, width=0.3):
        f = self.frame
        low, high = sorted((y_pin, y_track))
        f.box("m3", x - width / 2, low - 0.2, x + width / 2, high + 0.2, net)
        margin = min(0.05, (width - 0.19) / 2)
        f.via("via2", x - width / 2, y_pin - 0.15, x + width / 2, y_pin + 0.15, net, margin=margin)
        f.via("via3", x - width / 2, y_track - 0.15, x + width / 2, y_track + 0.15, net, margin=margin)


# Chains

def logic_gp():
    """Stage 1 of the GP chain with its enable gates, left to right: N devices, then P devices."""
    n = [
        ("PENBN", mos("XPENBN", "n", ["EN"], ["VSSP1", "enbp1"], "VSSP1")),
        ("PENN1", mos("XPENN1", "n", ["enbp1"], ["VSSP1", "enp1"], "VSSP1")),
        ("PENN2", mos("XPENN2", "n", ["PARK1"], ["VSSP1", "enp1"], "VSSP1")),
        ("P1N", mos("XP1N1", "n", ["IN1", "enp1"], ["p1_1", "pstack1", "VSSP1"], "VSSP1")),
    ]
    p = [
        ("P1P", mos("XP1P1", "p", ["enp1", "IN1"], ["VDD", "p1_1", "VDD"], "VDD")),
        ("PENP", mos("XPENP1", "p", ["PARK1", "enbp1"], ["enp1", "pmid1", "VDD"], "VDD")),
        ("PENBP", mos("XPENBP", "p", ["EN"], ["enbp1", "VDD"], "VDD")),
    ]
    return n, p, ["enbp1", "enp1", "p1_1"], "p1_1"


def logic_gn():
    n = [
        ("NENBN", mos("XNENBN", "n", ["EN"], ["VSS", "enbn1"], "VSS")),
        ("NPKN", mos("XNPKN", "n", ["PARK1"], ["VSS", "parkbn1"], "VSS")),
        ("N1N3", mos("XN1N3", "n", ["enbn1"], ["VSS", "n1_1"], "VSS")),
        ("N1N", mos("XN1N1", "n", ["parkbn1", "IN1"], ["VSS", "nstack1", "n1_1"], "VSS")),
    ]
    p = [
        ("N1P1", mos("XN1P1", "p", ["IN1"], ["n1_1", "nmid1"], "nmid1")),
        ("N1P2", mos("XN1P2", "p", ["parkbn1"], ["n1_1", "nmid1"], "nmid1")),
        ("N1P3", mos("XN1P3", "p", ["enbn1", "enbn1"], ["VDDN1", "nmid1", "VDDN1"], "VDDN1")),
        ("NENBP", mos("XNENBP", "p", ["EN"], ["enbn1", "VDDN1"], "VDDN1")),
        ("NPKP", mos("XNPKP", "p", ["PARK1"], ["parkbn1", "VDDN1"], "VDDN1")),
    ]
    return n, p, ["enbn1", "parkbn1", "nmid1", "n1_1"], "n1_1"


def chain(frame, split, kind):
    """Stages 1 to 4 of one chain of branch 1, growing away from the middle of the core.

    Returns the rails' x (N side source, N side taps, P side) and the last stage's output pin.
    """
    gp = kind == "gp"
    logic_n, logic_p, upper_nets, stage1_out = logic_gp() if gp else logic_gn()
    n_source = "VSSP1" if gp else "VSS"
    p_source = "VDD" if gp else "VDDN1"
    names = (("XP2N", "XP2P"), ("XP3N", "XP3P"), ("XP4N", "XP4P")) if gp else \
        (("XN2N", "XN2P"), ("XN3N", "XN3P"), ("XN4N", "XN4P"))
    prefix = "p" if gp else "n"
    route = Router(frame)

    # middle band: this chain's own copies of the input tracks
    inputs = ["EN", "PARK1", "IN1"]
    middle_y = {net: 0.7 + TRACK_PITCH * index for index, net in enumerate(inputs)}
    logic_y = middle_y["IN1"] + 0.2 + 1.0

    # logic row
    pins = []
    x = split - SPLIT
    placed = []
    for name, device in reversed(logic_n):
        x -= device.width
        placed.append((name, device, x))
        x -= LOGIC_GAP
    n_left = x + LOGIC_GAP
    x = split + SPLIT
    for name, device in logic_p:
        placed.append((name, device, x))
        x += device.width + LOGIC_GAP
    p_right = x - LOGIC_GAP
    row_top = logic_y
    for name, device, x in placed:
        pins += [(net, kind_, x0, y0, x1, y1, name) for net, kind_, x0, y0, x1, y1 in draw_mos(frame, device, x, logic_y)]
        row_top = max(row_top, logic_y + device.finger)

    # upper band tracks
    upper = [n_source, p_source] + upper_nets
    upper_y = {net: row_top + 0.8 + TRACK_PITCH * index for index, net in enumerate(upper)}
    stage2_y = upper_y[upper[-1]] + 0.2 + 1.1
    for net in upper_nets:
        frame.box("m4", n_left - 0.8, upper_y[net] - TRACK / 2, p_right + 0.8, upper_y[net] + TRACK / 2, net)

    # logic pins: gate bars drop toward the middle or, through a stub in the gap beside
    # the device, away from it; diffusion pads drop away from the middle
    for net, kind_, x0, y0, x1, y1, name in pins:
        if kind_ == "gate":
            if net in middle_y:
                route.drop(net, (x0 + x1) / 2, (y0 + y1) / 2, middle_y[net])
            else:
                device = next(d for n, d, _ in placed if n == name)
                origin = next(px for n, _, px in placed if n == name)
                if device.ng == 1:
                    toward_right = origin < split
                else:
                    toward_right = (x0 + x1) / 2 > origin + device.width / 2
                stub = origin + device.width + 0.5 if toward_right else origin - 0.5
                frame.box("m2", min(x0, stub - 0.15), y0, max(x1, stub + 0.15), y1, net)
                route.drop(net, stub, (y0 + y1) / 2, upper_y[net], width=0.28)
        else:
            if net in upper_y:
                x = (x0 + x1) / 2 if x1 - x0 < 0.3 else x0 + 0.105
                route.drop(net, x, y1 - 0.2, upper_y[net], width=0.28)

    # stages 2 to 4
    rows = []
    y = stage2_y
    for index, (name_n, name_p) in enumerate(names):
        gate = stage1_out if index == 0 else f"{prefix}{index + 1}_1"
        out = f"{prefix}{index + 2}_1"
        source_n = "n2s1" if (not gp and index == 0) else n_source
        n, p = inverter_row(name_n, name_p, gate, out, source_n, p_source)
        if p.ng == 1:
            # a lone PMOS finger turns its drain toward the split, as the NMOS's already faces it
            p.stripes = [out, p_source]
        n_x = split - SPLIT - n.width
        p_x = split + SPLIT
        n_pins = draw_mos(frame, n, n_x, y)
        p_pins = draw_mos(frame, p, p_x, y)
        # gate and drain bridges across the split
        gn, gp_ = pin(n_pins, gate, "gate"), pin(p_pins, gate, "gate")
        frame.box("m2", gn[4] - 0.1, gn[3], gp_[2] + 0.1, gn[5], gate)
        dn, dp = pin(n_pins, out, "high"), pin(p_pins, out, "high")
        bottom, top = max(dn[3], dp[3]), min(dn[5], dp[5])
        frame.box("m2", dn[4] - 0.1, bottom, dp[2] + 0.1, top, out)
        rows.append({"n": n, "p": p, "y": y, "nx": n_x, "px": p_x, "n_pins": n_pins, "p_pins": p_pins,
                     "gate": gate, "out": out, "drain": (bottom, top), "source_n": source_n})
        y += max(n.finger, p.finger) + ROW_GAP + (0.3 if index == 0 else 0.0)
    top_y = rows[-1]["y"] + max(rows[-1]["n"].finger, rows[-1]["p"].finger)

    # stage 2 input from the stage 1 output track, in the split gap
    first = rows[0]
    route.drop(stage1_out, split, first["y"] - 0.42, upper_y[stage1_out])

    # jumpers from each stage's drains to the next stage's gates
    for below, above in zip(rows, rows[1:]):
        drain_n, drain_p = pin(below["n_pins"], below["out"], "high"), pin(below["p_pins"], below["out"], "high")
        gate_n, gate_p = pin(above["n_pins"], above["gate"], "gate"), pin(above["p_pins"], above["gate"], "gate")
        low_x = max(drain_n[2], gate_n[2]) + 0.3
        high_x = min(drain_p[4], gate_p[4]) - 0.3
        places = [split] + [split - SPLIT - 0.3 - 1.6 * k for k in range(1, 20)] + [split + SPLIT + 0.3 + 1.6 * k for k in range(1, 20)]
        bottom, top = below["drain"]
        for x in places:
            if not (low_x <= x <= high_x):
                continue
            frame.box("m3", x - 0.2, top - 0.4, x + 0.2, above["y"] - 0.2, below["out"])
            frame.cuts("via2", x - 0.095, top - 0.3, x + 0.095, top - 0.3 + 0.19, below["out"])
            frame.cuts("via2", x - 0.095, above["y"] - 0.515, x + 0.095, above["y"] - 0.325, below["out"])

    # rails, with every source band brought out to its rail
    n_inner = min(n_left, min(r["nx"] for r in rows)) - 1.0
    n_rail = (n_inner - RAIL, n_inner)
    tap_rail = (n_rail[0] - 0.6 - RAIL, n_rail[0] - 0.6) if gp else n_rail
    p_outer = max(p_right, max(r["px"] + r["p"].width for r in rows)) + 1.0
    p_rail = (p_outer, p_outer + RAIL)
    bottom_y = logic_y - 0.8
    frame.box("m3", n_rail[0], bottom_y, n_rail[1], top_y + 0.5, n_source)
    frame.box("m3", p_rail[0], bottom_y, p_rail[1], top_y + 0.5, p_source)
    if gp:
        frame.box("m3", tap_rail[0], bottom_y, tap_rail[1], top_y + 0.5, "VSS")
    for net, x_rail in ((n_source, n_rail), (p_source, p_rail)):
        y_track = upper_y[net]
        frame.box("m4", min(x_rail[0], n_left), y_track - TRACK / 2, max(x_rail[1], p_right), y_track + TRACK / 2, net)
        frame.cuts("via3", x_rail[0] + 0.1, y_track - 0.095, x_rail[1] - 0.1, y_track + 0.095, net)
    for row in rows:
        for side, pins_ in (("n", row["n_pins"]), ("p", row["p_pins"])):
            net = row["source_n"] if side == "n" else p_source
            if net == "n2s1":
                continue
            low = pin(pins_, net, "low")
            if side == "n":
                frame.box("m2", n_rail[0] + 0.05, low[3], low[2] + 0.1, low[5], net)
                frame.cuts("via2", n_rail[0] + 0.15, low[3] + 0.05, n_rail[1] - 0.15, low[5] - 0.05, net)
            else:
                frame.box("m2", low[4] - 0.1, low[3], p_rail[1] - 0.05, low[5], net)
                frame.cuts("via2", p_rail[0] + 0.15, low[3] + 0.05, p_rail[1] - 0.15, low[5] - 0.05, net)

    # taps under the outer rails, one for each row; where a source band runs to the same rail
    # over the tap, the band's own cuts serve it
    tap_rows = [(logic_y, False)] + [(r["y"], True) for r in rows]
    for y_tap, banded in tap_rows:
        x_tap = (tap_rail[0] + tap_rail[1]) / 2 - 0.5
        frame.cell("ptap", x_tap, y_tap)
        frame.box("m2", x_tap + 0.1, y_tap + 0.1, x_tap + 0.9, y_tap + 0.9, "VSS")
        frame.cuts("via1", x_tap + 0.15, y_tap + 0.15, x_tap + 0.85, y_tap + 0.85, "VSS")
        if not (banded and n_source == "VSS"):
            frame.cuts("via2", x_tap + 0.15, y_tap + 0.15, x_tap + 0.85, y_tap + 0.85, "VSS")
        x_tap = (p_rail[0] + p_rail[1]) / 2 - 0.5
        y_n = y_tap if banded else y_tap + 1.2
        frame.cell("ntap", x_tap, y_n)
        frame.box("m2", x_tap + 0.1, y_n + 0.1, x_tap + 0.9, y_n + 0.9, p_source)
        frame.cuts("via1", x_tap + 0.15, y_n + 0.15, x_tap + 0.85, y_n + 0.85, p_source)
        if not banded:
            frame.cuts("via2", x_tap + 0.15, y_n + 0.15, x_tap + 0.85, y_n + 0.85, p_source)

    # n-well over the P column and its taps
    frame.box("nwell", split + SPLIT - 0.31, logic_y - 0.8, p_rail[1] + 0.6, top_y + 0.6)

    # stage 2 of the GN chain: its source resistor, upright in the free corner of the N column
    if not gp:
        row = rows[0]
        x_res = n_rail[1] + 1.0
        y_res = row["y"] + 0.5
        frame.cell("rsil", x_res, y_res)
        low = pin(row["n_pins"], "n2s1", "low")
        head = (x_res + 0.02, y_res - 0.33, x_res + 0.48, y_res - 0.07)
        frame.box("m2", head[0], head[1] - 0.05, low[4], head[3] + 0.05, "n2s1")
        frame.cuts("via1", head[0] + 0.06, head[1] + 0.035, head[0] + 0.25, head[1] + 0.225, "n2s1")
        length = SIZES["XRN2"]["l"]
        top_head = (x_res + 0.02, y_res + length + 0.07, x_res + 0.48, y_res + length + 0.33)
        frame.box("m2", n_rail[0] + 0.05, top_head[1] - 0.05, top_head[2], top_head[3] + 0.05, "VSS")
        frame.cuts("via1", top_head[0] + 0.06, top_head[1] + 0.035, top_head[0] + 0.25, top_head[1] + 0.225, "VSS")
        frame.cuts("via2", n_rail[0] + 0.15, top_head[1], n_rail[1] - 0.15, top_head[1] + 0.19, "VSS")

    return {"n_rail": n_rail, "tap_rail": tap_rail, "p_rail": p_rail, "rows": rows, "middle_y": middle_y,
            "top": top_y, "bottom": bottom_y, "logic_left": n_left, "logic_right": p_right}


# Last stages on the centre line
# Both branches' last stages are split into halves in four rows, A B B A with A the leading
# branch, so a gradient in either direction shifts both branches alike.

def last_stage(frame, kind, y_start=0.0, split=None):
    """Four rows A B B A, each an N half and a P half of one branch's last stage.

    Branch 1 connects on the left and branch 2 on the right. With no split given, returns the
    distance from the centre line at which both input collectors fit, and draws nothing.
    """
    gp = kind == "gp"
    name_n, name_p = ("XP5N", "XP5P") if gp else ("XN5N", "XN5P")
    rows = [1, 2, 2, 1]
    n_finger, n_ng = finger(name_n, 2)
    p_finger, p_ng = finger(name_p, 2)
    n_width = 0.3 + PITCH * n_ng
    p_width = 0.3 + PITCH * p_ng
    total = n_width + 2 * SPLIT + p_width
    n_x = -total / 2
    p_x = n_x + n_width + 2 * SPLIT
    p_end = p_x + p_width
    # rails, in from each side: sources, the output and the input collectors
    x = n_x - 1.0
    left = {}
    names_left = ["VSSP2", "VSSP1"] if gp else ["VSS"]
    for net in names_left:
        left[net] = (x - RAIL, x)
        x -= RAIL + 0.6
    left_out = (x - 0.8, x)
    right = {}
    x = p_end + 2.4 if not gp else p_end + 1.0
    names_right = ["VDD"] if gp else ["VDDN1", "VDDN2"]
    for net in names_right:
        right[net] = (x, x + RAIL)
        x += RAIL + 0.6
    right_out = (x, x + 0.8)
    if split is None:
        return snap(max(-left_out[0], right_out[1]) + 1.0)
    left_in = (-abs(split) - 0.4, -abs(split) + 0.4)
    right_in = (abs(split) - 0.4, abs(split) + 0.4)
    if left_in[1] > left_out[0] - 0.4 or right_in[0] < right_out[1] + 0.4:
        raise ValueError("an input collector overlaps an output collector")
    prefix = "p" if gp else "n"
    out_name = "GP" if gp else "GN"

    pitch_same = max(n_finger, p_finger) + ROW_GAP
    pitch_other = pitch_same if gp else max(n_finger, p_finger) + 2.45
    y = y_start
    row_y = []
    drain_top = y_start
    for index, branch in enumerate(rows):
        if index:
            y += pitch_same if rows[index - 1] == branch else pitch_other
        row_y.append(y)
    top = row_y[-1] + max(n_finger, p_finger)

    for branch, y in zip(rows, row_y):
        gate, out = f"{prefix}4_{branch}", f"{out_name}{branch}"
        source_n = f"VSSP{branch}" if gp else "VSS"
        source_p = "VDD" if gp else f"VDDN{branch}"
        n = Mos("n", n_finger, [gate] * n_ng, alternate(n_ng, source_n, out), source_n)
        p = Mos("p", p_finger, [gate] * p_ng, alternate(p_ng, source_p, out), source_p)
        n_pins = draw_mos(frame, n, n_x, y)
        p_pins = draw_mos(frame, p, p_x, y)
        g_n, g_p = pin(n_pins, gate, "gate"), pin(p_pins, gate, "gate")
        frame.box("m2", g_n[4] - 0.1, g_n[3], g_p[2] + 0.1, g_n[5], gate)
        d_n, d_p = pin(n_pins, out, "high"), pin(p_pins, out, "high")
        d_bottom, d_top = max(d_n[3], d_p[3]), min(d_n[5], d_p[5])
        frame.box("m2", d_n[4] - 0.1, d_bottom, d_p[2] + 0.1, d_top, out)
        drain_top = max(drain_top, d_n[5], d_p[5])
        s_n, s_p = pin(n_pins, source_n, "low"), pin(p_pins, source_p, "low")

        # sources out to their rails
        rail = left[source_n]
        frame.box("m2", rail[0] + 0.05, s_n[3], s_n[2] + 0.1, s_n[5], source_n)
        frame.cuts("via2", rail[0] + 0.15, s_n[3] + 0.05, rail[1] - 0.15, s_n[5] - 0.05, source_n)
        rail = right[source_p]
        frame.box("m2", s_p[4] - 0.1, s_p[3], rail[1] - 0.05, s_p[5], source_p)
        frame.cuts("via2", rail[0] + 0.15, s_p[3] + 0.05, rail[1] - 0.15, s_p[5] - 0.05, source_p)
        # well tap of the P half, under its source band
        tap_x = p_end + 0.9
        frame.cell("ntap", tap_x, s_p[3] + 0.2)
        frame.cuts("via1", tap_x + 0.15, s_p[3] + 0.35, tap_x + 0.85, s_p[3] + 1.05, source_p)
        if not gp:
            frame.box("nwell", p_x - 0.31, y - 0.31, tap_x + 1.31, y + p_finger + 0.31)
            # substrate tap of the N half, under its source band
            tap_x = n_x - 0.9 - 1.0
            frame.cell("ptap", tap_x, s_n[3] + 0.2)
            frame.cuts("via1", tap_x + 0.15, s_n[3] + 0.35, tap_x + 0.85, s_n[3] + 1.05, "VSS")

        # gate and output to the collectors of the branch's side
        if branch == 1:
            frame.box("m2", left_in[0] + 0.05, g_n[3], g_n[2] + 0.1, g_n[5], gate)
            frame.cuts("via2", left_in[0] + 0.15, g_n[3] + 0.05, left_in[1] - 0.15, g_n[5] - 0.05, gate)
            frame.box("m2", left_out[0] + 0.05, d_n[3], d_n[2] + 0.1, d_n[5], out)
            frame.cuts("via2", left_out[0] + 0.15, d_n[3] + 0.05, left_out[1] - 0.15, d_n[5] - 0.05, out)
        else:
            frame.box("m2", g_p[4] - 0.1, g_p[3], right_in[1] - 0.05, g_p[5], gate)
            frame.cuts("via2", right_in[0] + 0.15, g_p[3] + 0.05, right_in[1] - 0.15, g_p[5] - 0.05, gate)
            frame.box("m2", d_p[4] - 0.1, d_p[3], right_out[1] - 0.05, d_p[5], out)
            frame.cuts("via2", right_out[0] + 0.15, d_p[3] + 0.05, right_out[1] - 0.15, d_p[5] - 0.05, out)

    if gp:
        frame.box("nwell", p_x - 0.31, row_y[0] - 0.31, p_end + 2.21, top + 0.31)
        # substrate taps of the N halves, in strips below and above the rows
        strips = [row_y[0] - 2.2, top + 0.8]
        length = snap(n_width - 0.4)
        for y_strip in strips:
            frame.cell(f"ptap_w{length:g}", n_x + 0.2, y_strip)
            frame.box("m2", n_x, y_strip + 0.1, n_x + n_width, y_strip + 0.9, "VSS")
            frame.cuts("via1", n_x + 0.45, y_strip + 0.15, n_x + length - 0.05, y_strip + 0.85, "VSS")
        vss = (left["VSSP1"][0] - 2.0, left["VSSP1"][0] - 2.0 + RAIL)
        if vss[1] > left_out[0] - 0.4 and vss[0] < left_out[1] + 0.4:
            vss = (left_in[0] - 1.0 - RAIL, left_in[0] - 1.0)
        left["VSS"] = vss
        for y_strip in strips:
            frame.box("m2", vss[0] + 0.05, y_strip + 0.1, n_x, y_strip + 0.9, "VSS")
            frame.cuts("via2", vss[0] + 0.15, y_strip + 0.15, vss[1] - 0.15, y_strip + 0.85, "VSS")
        bottom, upper = strips[0], strips[1] + 1.0
    else:
        bottom, upper = row_y[0] - 0.8, top + 0.5

    rails = {}
    for net, rail in left.items():
        frame.box("m3", rail[0], bottom, rail[1], upper, net)
        rails[net] = rail
    for net, rail in right.items():
        frame.box("m3", rail[0], bottom, rail[1], upper, net)
        rails[net] = rail
    return {"rails": rails, "bottom": bottom, "top": upper, "row_y": row_y,
            "out": {1: left_out, 2: right_out}, "in": {1: left_in, 2: right_in},
            "width": (left_in[0], right_in[1]), "drain_top": drain_top}


# Output pair of branch 1

def pair(frame, right_edge, tracks, gp_y, gn_y):
    """MP rows above the middle, MN rows below, a vertical strap mesh to the plates.

    Returns the x of the gate collector and the left rail.
    """
    _, mp_ng = finger("XMP")
    _, mn_ng = finger("XMN")
    mp_parts = [mp_ng // 4 + (1 if index < mp_ng % 4 else 0) for index in range(4)]
    mn_parts = [mn_ng // 2 + (1 if index < mn_ng % 2 else 0) for index in range(2)]
    mp_finger, mn_finger = finger("XMP")[0], finger("XMN")[0]
    width = 0.3 + PITCH * max(mp_parts + mn_parts)
    collector = (right_edge - 0.8, right_edge)
    en_riser = right_edge - 2.9
    clamp_riser = right_edge - 2.0
    array_right = en_riser - 1.0
    array_left = array_right - width
    mn_y = [-3.3 - mn_finger - (len(mn_parts) - 1 - index) * (mn_finger + ROW_GAP) for index in range(len(mn_parts))]
    mp_y = [4.0 + index * (mp_finger + ROW_GAP) for index in range(len(mp_parts))]
    mp_top = mp_y[-1] + mp_finger

    straps = [array_left + 0.6 + 1.2 * k for k in range(int((width - 0.6) // 1.2) + 1)]
    d_straps = straps[0::2]
    s_straps = straps[1::2]
    rows = []
    for parts, ys, finger_, source in ((mn_parts, mn_y, mn_finger, "VSSPA1"), (mp_parts, mp_y, mp_finger, "VDDPA1")):
        gate = "GN1" if source == "VSSPA1" else "GP1"
        for ng, y in zip(parts, ys):
            device = Mos("n" if source == "VSSPA1" else "p", finger_, [gate] * ng, alternate(ng, source, "D1"), source)
            x = array_right - device.width
            pins = draw_mos(frame, device, x, y)
            g = pin(pins, gate, "gate")
            frame.box("m2", g[4] - 0.1, g[3], collector[1] - 0.05, g[5], gate)
            frame.cuts("via2", collector[0] + 0.15, g[3] + 0.05, collector[1] - 0.15, g[5] - 0.05, gate)
            rows.append((source, y, pins))

    # strap mesh: drains join every row, sources their own half
    mn_bottom, mn_top = mn_y[0], mn_y[-1] + mn_finger
    d_plate = (-2.6, 1.4)
    vsspa_plate = (mn_bottom - 5.9, mn_bottom - 3.9)
    ntap_strip = (2.0, 3.0)
    ptap_strip = (mn_bottom - 2.6, mn_bottom - 1.6)
    ntap_top = (mp_top + 0.9, mp_top + 1.9)
    vddpa_plate = (ntap_top[1] + 0.8, ntap_top[1] + 2.8)
    for x in d_straps:
        frame.box("m3", x - D_STRAP / 2, mn_bottom + 1.9, x + D_STRAP / 2, mp_top, "D1")
        frame.cuts("via3", x - D_STRAP / 2 + 0.05, d_plate[0] + 0.1, x + D_STRAP / 2 - 0.05, d_plate[1] - 0.1, "D1")
    for x in s_straps:
        frame.box("m3", x - 0.3, vsspa_plate[0], x + 0.3, mn_top - 2.0, "VSSPA1")
        frame.cuts("via3", x - 0.25, vsspa_plate[0] + 0.1, x + 0.25, vsspa_plate[1] - 0.1, "VSSPA1")
        frame.box("m3", x - 0.3, ntap_strip[0], x + 0.3, vddpa_plate[1], "VDDPA1")
        frame.cuts("via3", x - 0.25, vddpa_plate[0] + 0.1, x + 0.25, vddpa_plate[1] - 0.1, "VDDPA1")
    for source, y, pins in rows:
        low = pin(pins, source, "low")
        high = pin(pins, "D1", "high")
        for x in d_straps:
            if high[2] <= x - D_STRAP / 2 and x + D_STRAP / 2 <= high[4]:
                frame.cuts("via2", x - D_STRAP / 2 + 0.05, high[3] + 0.05, x + D_STRAP / 2 - 0.05, high[5] - 0.05, "D1")
        for x in s_straps:
            if low[2] <= x - 0.3 and x + 0.3 <= low[4]:
                frame.cuts("via2", x - 0.25, low[3] + 0.05, x + 0.25, low[5] - 0.05, source)
    frame.box("m4", array_left, d_plate[0], array_right, d_plate[1], "D1")
    frame.box("m4", array_left, vsspa_plate[0], array_right, vsspa_plate[1], "VSSPA1")
    frame.box("m4", array_left, vddpa_plate[0], array_right, vddpa_plate[1], "VDDPA1")

    # well taps above and below the MP rows, substrate taps below the MN rows, each one strip
    length = snap(width - 0.4)
    for strip, cell, net in ((ntap_strip, "ntap", "VDDPA1"), (ntap_top, "ntap", "VDDPA1"), (ptap_strip, "ptap", "VSS")):
        x = array_left + 0.2
        frame.cell(f"{cell}_w{length:g}", x, strip[0])
        frame.cuts("via1", x + 0.25, strip[0] + 0.15, x + length - 0.25, strip[0] + 0.85, net)
        frame.box("m2", array_left, strip[0] + 0.1, array_right, strip[1] - 0.1, net)
        if net == "VDDPA1":
            for x in s_straps:
                frame.cuts("via2", x - 0.25, strip[0] + 0.15, x + 0.25, strip[1] - 0.15, net)
    vss_rail = (array_left - 2.0, array_left - 1.0)
    frame.box("m2", vss_rail[0] + 0.05, ptap_strip[0] + 0.1, array_left + 0.1, ptap_strip[1] - 0.1, "VSS")
    frame.cuts("via2", vss_rail[0] + 0.15, ptap_strip[0] + 0.15, vss_rail[1] - 0.15, ptap_strip[1] - 0.15, "VSS")

    # gate clamps, beside the taps that feed their sources
    gpc = mos("XGPC1", "p", ["EN"], ["VDDPA1", "GP1"], "VDDPA1")
    gpc_x = en_riser - GATE
    gpc_y = ntap_top[0]
    pins = draw_mos(frame, gpc, gpc_x, gpc_y)
    s, d = pin(pins, "VDDPA1", "low"), pin(pins, "GP1", "high")
    frame.box("m2", array_right - 0.1, ntap_top[0] + 0.1, s[4], ntap_top[1] - 0.1, "VDDPA1")
    frame.box("m2", d[2], d[5] - 0.8, collector[1] - 0.05, d[5], "GP1")
    frame.cuts("via2", collector[0] + 0.15, d[5] - 0.75, collector[1] - 0.15, d[5] - 0.05, "GP1")
    frame.box("nwell", array_left - 0.31, ntap_strip[0] - 0.31, gpc_x + gpc.width + 0.31, gpc_y + gpc.finger + 0.31)
    gnc = mos("XGNC1", "n", ["CLAMPP"], ["VSS", "GN1"], "VSS")
    gnc_x = clamp_riser - GATE
    gnc_y = ptap_strip[0] - 0.6
    pins = draw_mos(frame, gnc, gnc_x, gnc_y)
    s, d = pin(pins, "VSS", "low"), pin(pins, "GN1", "high")
    frame.box("m2", array_right - 0.1, ptap_strip[0] + 0.1, s[4], ptap_strip[1] - 0.1, "VSS")
    frame.box("m2", d[2], d[3], collector[1] - 0.05, d[3] + 0.8, "GN1")
    frame.cuts("via2", collector[0] + 0.15, d[3] + 0.05, collector[1] - 0.15, d[3] + 0.75, "GN1")

    # clamp gates from the middle tracks
    route = Router(frame)
    route.drop("EN", en_riser, gpc_y - 0.42, tracks["EN"])
    route.drop("CLAMPP", clamp_riser, gnc_y - 0.42, tracks["CLAMPP"])

    # gate collectors, up and down to the routes from the last stages
    frame.box("m3", collector[0], mp_y[0] - 0.8, collector[1], max(gp_y + 0.5, gpc_y + gpc.finger + 0.3), "GP1")
    frame.box("m3", collector[0], min(gn_y - 0.5, gnc_y - 0.3), collector[1], mn_y[-1] - 0.15, "GN1")
    frame.box("m3", vss_rail[0], vsspa_plate[0] - 4.0, vss_rail[1], vddpa_plate[1] + 4.0, "VSS")
    return {"collector": collector, "vss_rail": vss_rail, "left": vss_rail[0], "top": vddpa_plate[1],
            "bottom": vsspa_plate[0], "d_plate": d_plate, "array": (array_left, array_right),
            "vddpa_plate": vddpa_plate, "vsspa_plate": vsspa_plate}


# Assembly

MIRRORED = re.compile(r"1$")


def mirror(drawing):
    """Branch 2: branch 1 mirrored about the centre line, its own nets renamed."""
    other = Drawing()
    for shape in drawing.shapes:
        net = MIRRORED.sub("2", shape.net) if shape.net else ""
        other.shapes.append(type(shape)(shape.layer, -shape.x1, shape.y0, -shape.x0, shape.y1, net))
    for place in drawing.cells:
        other.cells.append(type(place)(place.cell, -place.x, place.y, -place.sx, place.sy))
    for layer, x, y, text in drawing.labels:
        other.labels.append((layer, -x, y, MIRRORED.sub("2", text)))
    return other


def strap(frame, net, y, x0, x1, rails, layer="m4", width=1.0):
    """A horizontal strap joining the given vertical metal-3 rails (x0, x1 pairs)."""
    frame.box(layer, x0, y - width / 2, x1, y + width / 2, net)
    top = "m4" if layer == "m4" else "m5"
    for left, right in rails:
        frame.stack("m3", top, left, y - width / 2, right, y + width / 2, net)


def build():
    branch = Drawing()
    shared = Drawing()
    gp_split = last_stage(None, "gp")
    gn_split = last_stage(None, "gn")
    up = Frame(branch)
    down = Frame(branch, sy=-1)
    gp = chain(up, -gp_split, "gp")
    gn = chain(down, -gn_split, "gn")

    # last stages on the centre line, above and below the chains
    centre_up = Frame(shared)
    centre_down = Frame(shared, sy=-1)
    route_gap = 4.5
    gp5 = last_stage(centre_up, "gp", gp["top"] + route_gap + 2.0, gp_split)
    gn5 = last_stage(centre_down, "gn", gn["top"] + route_gap + 2.0, gn_split)
    gp_route = gp["top"] + 1.6
    gn_route = gn["top"] + 1.6

    # middle tracks, with this branch's input pins
    chain_left = min(gp["logic_left"], gn["logic_left"], gp["n_rail"][0], gn["n_rail"][0]) - 2.5
    pair_right = min(gp["tap_rail"][0], gn["tap_rail"][0]) - 2.0
    tracks = {"EN": gp["middle_y"]["EN"], "CLAMPP": 0.0}
    output = pair(up, pair_right, tracks, gp_route, -gn_route)
    for frame, result in ((up, gp), (down, gn)):
        ys = result["middle_y"]
        start = pair_right - 3.2 if frame is up else chain_left
        frame.box("m4", start, ys["EN"] - TRACK / 2, 0.0, ys["EN"] + TRACK / 2, "EN")
        frame.box("m4", chain_left, ys["PARK1"] - TRACK / 2, -PARK_GAP / 2, ys["PARK1"] + TRACK / 2, "PARK1")
        frame.box("m4", chain_left, ys["IN1"] - TRACK / 2, result["logic_right"] + 0.8, ys["IN1"] + TRACK / 2, "IN1")
    up.box("m4", pair_right - 2.3, -TRACK / 2, 0.0, TRACK / 2, "CLAMPP")
    for net, x in (("EN", -1.2), ("PARK1", -0.4), ("IN1", chain_left + 0.4)):
        y = gp["middle_y"][net]
        up.box("m3", x - 0.15, -y - 0.2, x + 0.15, y + 0.2, net)
        for sign in (1, -1):
            up.cuts("via3", x - 0.095, sign * y - 0.095, x + 0.095, sign * y + 0.095, net)
    up.label("m4", chain_left + 0.5, gp["middle_y"]["IN1"], "IN1")
    up.label("m4", chain_left + 0.5, -gp["middle_y"]["PARK1"], "PARK1")
    up.label("m4", pair_right - 1.0, 0.0, "CLAMPP")

    # both branches
    drawing = Drawing()
    drawing.extend(branch)
    drawing.extend(mirror(branch))
    drawing.extend(shared)
    frame = Frame(drawing)

    for sign, result, block, route, name in ((1, gp, gp5, gp_route, "GP"), (-1, gn, gn5, gn_route, "GN")):
        f = Frame(drawing, sy=sign)
        prefix = "p4_" if name == "GP" else "n4_"
        last_row = result["rows"][-1]
        d_bottom, d_top = last_row["drain"]
        for b, side in ((1, -1), (2, 1)):
            x0, x1 = block["in"][b]
            f.box("m3", x0, d_bottom, x1, block["row_y"][-1], f"{prefix}{b}")
            f.cuts("via2", x0 + 0.15, d_bottom + 0.05, x1 - 0.15, d_top - 0.05, f"{prefix}{b}")
            o0, o1 = block["out"][b]
            f.box("m3", o0, route - 0.6, o1, max(block["row_y"][-1] + 4.0, block["drain_top"]), f"{name}{b}")
            f.stack("m3", "m5", o0, route - 0.5, o1, route + 0.5, f"{name}{b}")
            c0, c1 = output["collector"]
            if side > 0:
                c0, c1 = -c1, -c0
            f.stack("m3", "m5", c0, route - 0.5, c1, route + 0.5, f"{name}{b}")
            f.box("m5", min(o0, c0), route - 0.5, max(o1, c1), route + 0.5, f"{name}{b}")

    # supplies
    rails = {}
    for net, rail in gp5["rails"].items():
        rails.setdefault(net, []).append(("up", rail))
    for net, rail in gn5["rails"].items():
        rails.setdefault(net, []).append(("down", rail))
    y_vdd = gp["top"] + 0.6
    frame.box("m3", gp["p_rail"][0], y_vdd - 0.5, gp["p_rail"][1], y_vdd + 0.5, "VDD")
    frame.box("m3", -gp["p_rail"][1], y_vdd - 0.5, -gp["p_rail"][0], y_vdd + 0.5, "VDD")
    vdd5 = gp5["rails"]["VDD"]
    frame.box("m3", vdd5[0], y_vdd - 0.5, vdd5[1], gp5["bottom"], "VDD")
    strap(frame, "VDD", y_vdd, gp["p_rail"][0], vdd5[1], [gp["p_rail"], (-gp["p_rail"][1], -gp["p_rail"][0]), vdd5])
    frame.label("m4", 0.0, y_vdd, "VDD")
    for net, y, side in (("VSSP1", gp5["bottom"] + 0.6, -1), ("VSSP2", gp5["bottom"] + 2.0, 1)):
        chain_rail = gp["n_rail"] if side < 0 else (-gp["n_rail"][1], -gp["n_rail"][0])
        block_rail = gp5["rails"][net]
        frame.box("m3", chain_rail[0], gp["top"], chain_rail[1], y + 0.5, net)
        strap(frame, net, y, min(chain_rail[0], block_rail[0]), max(chain_rail[1], block_rail[1]), [chain_rail, block_rail])
        frame.label("m4", (chain_rail[0] + chain_rail[1]) / 2, y, net)
    for net, y, side in (("VDDN1", gn["top"] + 0.6, -1), ("VDDN2", gn5["bottom"] + 0.6, 1)):
        chain_rail = gn["p_rail"] if side < 0 else (-gn["p_rail"][1], -gn["p_rail"][0])
        block_rail = gn5["rails"][net]
        frame.box("m3", chain_rail[0], -(y + 0.5), chain_rail[1], -gn["top"], net)
        frame.box("m3", block_rail[0], -(y + 0.5), block_rail[1], -gn5["bottom"], net)
        strap(frame, net, -y, min(chain_rail[0], block_rail[0]), max(chain_rail[1], block_rail[1]), [chain_rail, block_rail])
        frame.label("m4", (chain_rail[0] + chain_rail[1]) / 2, -y, net)

    # ground: every VSS rail up to a top strap and down to a bottom strap, on metal 5
    top = max(gp5["top"], output["top"]) + 2.0
    bottom = -max(gn5["top"], -output["bottom"]) - 2.0
    vss_rails = [gp["tap_rail"], gn["n_rail"], output["vss_rail"], gp5["rails"]["VSS"], gn5["rails"]["VSS"]]
    vss_rails += [(-r[1], -r[0]) for r in vss_rails[:3]]
    for left, right in [gp["tap_rail"], (-gp["tap_rail"][1], -gp["tap_rail"][0]), output["vss_rail"],
                        (-output["vss_rail"][1], -output["vss_rail"][0])]:
        frame.box("m3", left, gp["bottom"], right, top + 0.5, "VSS")
    for left, right in [gn["n_rail"], (-gn["n_rail"][1], -gn["n_rail"][0]), output["vss_rail"],
                        (-output["vss_rail"][1], -output["vss_rail"][0])]:
        frame.box("m3", left, bottom - 0.5, right, -gn["bottom"], "VSS")
    rail = gp5["rails"]["VSS"]
    frame.box("m3", rail[0], gp5["bottom"], rail[1], top + 0.5, "VSS")
    rail = gn5["rails"]["VSS"]
    frame.box("m3", rail[0], bottom - 0.5, rail[1], -gn5["bottom"], "VSS")
    edge = output["vss_rail"][0]
    for y in (top, bottom):
        strap(frame, "VSS", y, edge, -edge, vss_rails, layer="m5")
    frame.label("m5", 0.0, top, "VSS")

    # remaining port labels
    for b, sign in ((1, 1), (2, -1)):
        left, right = output["array"]
        x = sign * (left + right) / 2
        frame.label("m4", x, sum(output["d_plate"]) / 2, f"D{b}")
        frame.label("m4", x, sum(output["vddpa_plate"]) / 2, f"VDDPA{b}")
        frame.label("m4", x, sum(output["vsspa_plate"]) / 2, f"VSSPA{b}")
    frame.label("m4", -0.0, gp["middle_y"]["EN"], "EN")
    return drawing


def cell_specs(drawing):
    specs = {"ptap": "ptap1:w=1u,l=1u", "ntap": "ntap1:w=1u,l=1u",
             "rsil": f"rsil:w={SIZES['XRN2']['w']:g}u,l={SIZES['XRN2']['l']:g}u"}
    for place in drawing.cells:
        match = re.fullmatch(r"([np])tap_w([0-9.]+)", place.cell)
        if match:
            specs[place.cell] = f"{match.group(1)}tap1:w={match.group(2)}u,l=1u"
        if place.cell.startswith(("nmos", "pmos")):
            match = re.fullmatch(r"([np])mos_w([0-9.]+)_ng(\d+)_l([0-9.]+)", place.cell)
            kind, width, ng, length = match.groups()
            total = snap(float(width) * int(ng) * 1000) / 1000
            specs[place.cell] = f"{kind}mos:w={total:g}u,l={length}u,ng={ng}"
    return specs


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: core.py OUT.gds")
    out = Path(argv[1])
    drawing = build()
    found = report_conflicts(drawing)
    if found:
        raise SystemExit(f"layout: {found} spacing conflicts between nets")
    library = pcells(drawing, cell_specs(drawing), out.parent / "pcells")
    write(drawing, library, "core", out)


if __name__ == "__main__":
    main(sys.argv)
