"""Shapes, frames and wired MOS devices for the core layout (um, 5 nm grid)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "nwell": (31, 0), "psd": (14, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

# metal width and space, and the cut, its enclosures and space, of each via
METAL = {"m1": (0.16, 0.18), "m2": (0.20, 0.21), "m3": (0.20, 0.21), "m4": (0.20, 0.21), "m5": (0.20, 0.21),
         "tm1": (1.64, 1.64)}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}
CUT = 0.19
CUT_PITCH = 0.46
# a metal line wider than WIDE keeps WIDE_SPACE from any line that runs beside it for more than 1 um
WIDE = 0.39
WIDE_SPACE = 0.24

# finger geometry of the kit's MOS PCell
PITCH = 0.51
STRIPE = 0.15
GATE = 0.405


def snap(value):
    return round(value / GRID) * GRID


# metal-2 gate bar: 0.5 um tall for the minimum area of a one-finger bar; a bar of two or more
# fingers is then wider than WIDE, so it keeps WIDE_SPACE below the active's bands
BAR_TOP = -WIDE_SPACE
BAR_BOTTOM = snap(BAR_TOP - 0.5)


@dataclass
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""


@dataclass
class Placement:
    cell: str
    x: float
    y: float
    sx: int
    sy: int


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def extend(self, other):
        self.shapes += other.shapes
        self.cells += other.cells
        self.labels += other.labels


class Frame:
    """Local coordinates: x and y scaled by sx, sy (+1 or -1) and then moved by ox, oy."""

    def __init__(self, drawing, ox=0.0, oy=0.0, sx=1, sy=1):
        self.drawing, self.ox, self.oy, self.sx, self.sy = drawing, ox, oy, sx, sy

    def sub(self, x, y, sx=1, sy=1):
        gx, gy = self.point(x, y)
        return Frame(self.drawing, gx, gy, self.sx * sx, self.sy * sy)

    def point(self, x, y):
        return self.ox + self.sx * x, self.oy + self.sy * y

    def box(self, layer, x0, y0, x1, y1, net=""):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        if layer.startswith("via") or layer == "cont":
            # cuts keep their exact size; only the corner goes to the grid
            left, bottom = snap(min(ax, bx)), snap(min(ay, by))
            shape = Shape(layer, left, bottom, left + snap(abs(bx - ax)), bottom + snap(abs(by - ay)), net)
            self.drawing.shapes.append(shape)
            return shape
        shape = Shape(layer, snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)), net)
        if shape.x1 - shape.x0 <= 0 or shape.y1 - shape.y0 <= 0:
            raise ValueError(f"empty {layer} box at {x0},{y0}")
        self.drawing.shapes.append(shape)
        return shape

    def cell(self, name, x, y, sx=1, sy=1):
        gx, gy = self.point(x, y)
        self.drawing.cells.append(Placement(name, snap(gx), snap(gy), self.sx * sx, self.sy * sy))

    def label(self, layer, x, y, text):
        gx, gy = self.point(x, y)
        self.drawing.labels.append((layer, snap(gx), snap(gy), text))

    def cuts(self, via, x0, y0, x1, y1, net=""):
        """An array of cuts filling the box."""
        nx = max(1, int((x1 - x0 - CUT) // CUT_PITCH) + 1)
        ny = max(1, int((y1 - y0 - CUT) // CUT_PITCH) + 1)
        if x1 - x0 < CUT - 1e-9 or y1 - y0 < CUT - 1e-9:
            raise ValueError(f"{via} box too small at {x0},{y0}")
        cx0 = (x0 + x1) / 2 - ((nx - 1) * CUT_PITCH + CUT) / 2
        cy0 = (y0 + y1) / 2 - ((ny - 1) * CUT_PITCH + CUT) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(cx0 + i * CUT_PITCH)
                y = snap(cy0 + j * CUT_PITCH)
                self.box(via, x, y, x + CUT, y + CUT, net)
        return nx * ny

    def via(self, via, x0, y0, x1, y1, net, margin=0.05):
        """Cuts inside the box shrunk by the margin, with both metals over the whole box."""
        lower, upper = VIAS[via]
        self.box(lower, x0, y0, x1, y1, net)
        self.box(upper, x0, y0, x1, y1, net)
        self.cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, net)

    def stack(self, bottom, top, x0, y0, x1, y1, net):
        """Vias from metal 'bottom' up to metal 'top' over one box."""
        order = ["m1", "m2", "m3", "m4", "m5"]
        for level in range(order.index(bottom), order.index(top)):
            self.via(f"via{level + 1}", x0, y0, x1, y1, net)


# Schematic sizes

def read_sizes(paths):
    """Device name -> dict of w, l (um), ng and m, from the hand-written SPICE of the blocks."""
    sizes = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if not line.startswith("X"):
                continue
            fields = line.split("$")[0].split()
            params = dict(item.split("=") for item in fields if "=" in item)
            if "w" not in params:
                continue
            sizes[fields[0]] = {"w": micro(params["w"]), "l": micro(params["l"]), "ng": int(params.get("ng", 1)),
                                "m": int(params.get("m", 1))}
    return sizes


def micro(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match.group(1))


# Wired MOS

@dataclass
class Mos:
    """One PCell, fingers vertical, gates below the active, low band sources and high band drains.

    stripes: the net of each diffusion stripe, left to right; gates: the net of each finger.
    low: the net whose stripes join on the low band; every other net gets pads on the high band.
    """
    kind: str
    finger: float
    gates: list
    stripes: list
    low: str
    length: float = 0.13

    @property
    def ng(self):
        return len(self.gates)

    @property
    def width(self):
        return 0.3 + PITCH * self.ng

    @property
    def cell(self):
        """Name of its PCell file; core.cell_specs turns the name back into the PCell's parameters."""
        return f"{self.kind}mos_w{self.finger:g}_ng{self.ng}_l{self.length:g}"

    @property
    def split(self):
        """Top of the low band and bottom of the high band."""
        if self.ng == 1:
            return self.finger, 0.0
        # the bands run the device's whole width, so once they are wide they keep the wide space
        space = WIDE_SPACE if (self.finger - METAL["m2"][1]) / 2 > WIDE else METAL["m2"][1]
        low_top = snap((self.finger - space) / 2)
        return low_top, low_top + space


def draw_mos(frame, mos, x, y):
    """Draws mos with its active's lower left at x, y of frame.

    Returns the pins: a list of (net, kind, x0, y0, x1, y1) in the frame's coordinates, kind
    being 'gate', 'low' or 'high', all on metal 2.
    """
    local = frame.sub(x, y)
    name = mos.cell
    local.cell(name, 0.0, 0.0)
    pins = []

    def record(net, kind, x0, y0, x1, y1):
        pins.append((net, kind, x + x0, y + y0, x + x1, y + y1))

    # gates, one bar for each run of fingers on one net
    runs = []
    for index, net in enumerate(mos.gates):
        if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    for net, first, last in runs:
        left = GATE + PITCH * first - 0.15
        right = GATE + PITCH * last + 0.15
        local.box("poly", left, -0.56, right, -0.14, net)
        local.box("m1", left, -0.53, right, -0.22, net)
        local.box("m2", left, BAR_BOTTOM, right, BAR_TOP, net)
        for index in range(first, last + 1):
            centre = GATE + PITCH * index
            local.box("cont", centre - 0.08, -0.43, centre + 0.08, -0.27, net)
            local.box("via1", centre - 0.095, -0.445, centre + 0.095, -0.255, net)
        record(net, "gate", left, BAR_BOTTOM, right, BAR_TOP)

    # diffusion stripes
    low_top, high_bottom = mos.split
    low_stripes = [i for i, net in enumerate(mos.stripes) if net == mos.low]
    for index, net in enumerate(mos.stripes):
        centre = STRIPE + PITCH * index
        local.box("m1", centre - 0.105, 0.0, centre + 0.105, mos.finger, net)
        if not net:
            continue
        if net == mos.low:
            bottom, top = 0.0, low_top
        else:
            bottom, top = high_bottom, mos.finger
        count = int((top - bottom - 0.1 - CUT) // 0.41) + 1
        if top - bottom < 0.29:
            raise ValueError(f"no room for a via on stripe {index} of {name}")
        for row in range(count):
            via_y = bottom + 0.05 + row * 0.41
            local.box("via1", centre - 0.095, via_y, centre + 0.095, via_y + CUT, net)
        if mos.ng == 1 or net != mos.low:
            # short pads are widened to the metal-2 minimum area
            half = 0.145 if (top - bottom) * 0.2 < 0.15 else 0.1
            local.box("m2", centre - half, bottom, centre + half, top, net)
            record(net, "high" if net != mos.low else "low", centre - half, bottom, centre + half, top)
    if mos.ng > 1 and low_stripes:
        left = STRIPE + PITCH * low_stripes[0] - 0.105
        right = STRIPE + PITCH * low_stripes[-1] + 0.105
        local.box("m2", left, 0.0, right, low_top, mos.low)
        record(mos.low, "low", left, 0.0, right, low_top)
    # drains of alternate stripes share one band when no other net lies between them
    high_nets = [net for net in mos.stripes if net and net != mos.low]
    for net in set(high_nets):
        indices = [i for i, other in enumerate(mos.stripes) if other == net]
        between = [other for other in mos.stripes[indices[0]:indices[-1] + 1] if other and other not in (net, mos.low)]
        if len(indices) > 1 and not between:
            left = STRIPE + PITCH * indices[0] - 0.1
            right = STRIPE + PITCH * indices[-1] + 0.1
            local.box("m2", left, high_bottom, right, mos.finger, net)
            record(net, "high", left, high_bottom, right, mos.finger)
    return pins


def pin(pins, net, kind):
    """The widest pin of a net and kind."""
    found = [p for p in pins if p[0] == net and p[1] == kind]
    if not found:
        raise KeyError(f"no {kind} pin on {net}")
    return max(found, key=lambda p: p[4] - p[2])
