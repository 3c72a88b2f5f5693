"""PCell generation, the shape check and the GDS writer for the core layout."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

from geometry import LAYERS, METAL, TEXT

# Layers of the kit's PCells that we do not keep: pins and texts, the substrate marker that the
# MOS PCell draws over one corner of its active, and the well tap's buried layer, whose square
# joins the buried layer that the rule deck derives from each large well into notches (NBL.a).
DROPPED = {(8, 2), (5, 2), (31, 2), (1, 2), (63, 0), (32, 0)}


def pcells(drawing, specs, folder):
    """Makes each PCell GDS that the drawing places and is not built yet, one at a time."""
    folder = Path(folder)

    # a PCell is made again when its parameters change, so each GDS keeps its spec beside it
    def current(name, spec):
        return (folder / f"{name}.gds").is_file() and (folder / f"{name}.spec").is_file() \
            and (folder / f"{name}.spec").read_text() == spec
    wanted = [f"{name}:{spec}" for name, spec in sorted(specs.items()) if not current(name, spec)]
    if wanted:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("layout: PYTHON_EXE must name the Python with the klayout module")
        # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
        # folder, so two layouts made at once would read each other's, or find them deleted.
        with tempfile.TemporaryDirectory() as private:
            subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(folder)] + wanted, check=True,
                           env={**os.environ, "TMPDIR": private})
        for item in wanted:
            name, spec = item.split(":", 1)
            (folder / f"{name}.spec").write_text(spec)
    library = {}
    for name in specs:
        cell = gdstk.read_gds(str(folder / f"{name}.gds")).top_level()[0]
        kept = gdstk.Cell(name)
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) in DROPPED:
                continue
            if (polygon.layer, polygon.datatype) == (40, 0) and "mos" in name:
                continue
            kept.add(polygon)
        library[name] = kept
    return library


def conflicts(drawing):
    """Pairs of shapes of different nets on one metal that touch or sit closer than its space."""
    found = []
    for layer, (_, space) in METAL.items():
        shapes = sorted((s for s in drawing.shapes if s.layer == layer and s.net), key=lambda s: s.x0)
        active = []
        for shape in shapes:
            active = [a for a in active if a.x1 + space - 1e-6 > shape.x0]
            for other in active:
                if other.net != shape.net and other.y0 < shape.y1 + space - 1e-6 and shape.y0 < other.y1 + space - 1e-6:
                    found.append((layer, other, shape))
            active.append(shape)
    return found


def write(drawing, library, name, path):
    top = gdstk.Cell(name)
    for shape in drawing.shapes:
        layer, datatype = LAYERS[shape.layer]
        top.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    for place in drawing.cells:
        # x_reflection mirrors y; a half turn then gives the mirror in x
        rotation = 3.141592653589793 if place.sx < 0 else 0.0
        reflect = (place.sx * place.sy) < 0
        top.add(gdstk.Reference(library[place.cell], (place.x, place.y), rotation=rotation, x_reflection=reflect))
    for layer, x, y, text in drawing.labels:
        number, datatype = TEXT[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    top.flatten()
    merged = gdstk.Cell(name)
    by_layer = {}
    for polygon in top.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for (layer, datatype), polygons in by_layer.items():
        for polygon in gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype):
            merged.add(polygon)
    for label in top.labels:
        merged.add(label)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(merged)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(path))
    return merged


def report_conflicts(drawing, limit=20):
    found = conflicts(drawing)
    for layer, a, b in found[:limit]:
        print(f"layout: {layer} {a.net} ({a.x0:.3f},{a.y0:.3f};{a.x1:.3f},{a.y1:.3f}) against "
              f"{b.net} ({b.x0:.3f},{b.y0:.3f};{b.x1:.3f},{b.y1:.3f})", file=sys.stderr)
    return len(found)
