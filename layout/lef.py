#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# lef.py: LEF abstract of a drawn cell
# ----------------------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# ---- metals: tech LEF name, GDS layer number --------------------------------------------------
# Names as in the kit's sg13g2_tech.lef; shapes are datatype 0, port labels datatype 25 (text)
# or 2 (pin).
METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING        = 0
LABEL_TYPES    = (25, 2)

# ---- pin kinds by port name --------------------------------------------------------------------
DIRECTIONS = {"IN": "INPUT", "EN": "INPUT", "IREF": "INPUT", "BYP": "INPUT", "TRIG": "INPUT",
              "RFOUT": "OUTPUT"}
USES       = {"VDD": "POWER", "GND": "GROUND", "EN": "SIGNAL", "BYP": "SIGNAL", "TRIG": "SIGNAL"}


class LefError(Exception):
    pass


# ---- inputs -----------------------------------------------------------------------------------

def read_ports(schematic, cell):
    """The ports of `.subckt cell` in the schematic, in order."""
    path = Path(schematic)
    if not path.is_file():
        raise LefError(f"{path}: no such schematic")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LefError(f"{path} has no .subckt {cell}")


def read_cell(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS; draw the cell first (make layout)")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise LefError(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def metal(layout, cell, number):
    """The merged shapes of one metal, flattened, in database units."""
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """[(text, metal name, point)] of the texts on metal in the top cell alone."""
    found = []
    for name, number in METALS.items():
        for datatype in LABEL_TYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text.string, name, db.Point(shape.text.x, shape.text.y)))
    return found


# ---- geometry ---------------------------------------------------------------------------------

def under(region, point):
    """The merged polygons of region that hold point, on their edge included."""
    return db.Region([polygon for polygon in region.each() if polygon.inside(point)])


def pieces(region):
    """Polygons that LEF can state: one with holes is cut into trapezoids."""
    for polygon in region.each():
        if polygon.holes():
            yield from (db.Polygon(piece) for piece in polygon.decompose_trapezoids())
        else:
            yield polygon


def shape_line(polygon, dbu):
    def um(value):
        return f"{value * dbu:.3f}"

    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


# ---- abstract ---------------------------------------------------------------------------------

def abstract(gds, cell_name, ports, source=None):
    """The LEF text of one cell: a CLASS BLOCK macro with a PIN for each port and all other metal under OBS."""
    layout, cell = read_cell(gds, cell_name)
    dbu = layout.dbu
    metals = {name: metal(layout, cell, number) for name, number in METALS.items()}
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{cell_name} in {gds} is empty")

    # pin shapes under each port label
    pins = {port: {} for port in ports}
    for text, name, point in labels(layout, cell):
        if text not in pins:
            continue
        shapes = under(metals[name], point)
        if shapes.is_empty():
            raise LefError(f"the label {text} on {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                           f"lies on no {name} shape")
        pins[text][name] = pins[text].get(name, db.Region()) + shapes
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise LefError(f"no label on metal in {cell_name} names the port(s) {' '.join(missing)}")

    def um(value):
        return f"{value * dbu:.3f}"

    lines = [
        f"# Generated by layout/lef.py from {source or gds}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  FOREIGN {cell_name} {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]

    # pins
    for port in ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS.get(port, 'INOUT')} ;",
                  f"    USE {USES.get(port, 'ANALOG')} ;",
                  "    PORT"]
        for name in METALS:
            if name in pins[port]:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        {shape_line(polygon, dbu)}" for polygon in pieces(pins[port][name].merged())]
        lines += ["    END", f"  END {port}"]

    # obstructions: the metal that no pin holds
    lines.append("  OBS")
    for name, region in metals.items():
        held = sum((pins[port].get(name, db.Region()) for port in ports), db.Region())
        rest = (region - held).merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {shape_line(polygon, dbu)}" for polygon in pieces(rest)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the LEF abstract of a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--schematic", help="SPICE file with the cell's .subckt (default circuits/CELL.spice)")
    args = parser.parse_args(argv)

    schematic = args.schematic or ROOT / "circuits" / f"{args.cell}.spice"
    try:
        text = abstract(args.gds, args.cell, read_ports(schematic, args.cell))
    except LefError as error:
        print(f"lef.py: {error}", file=sys.stderr)
        return 1
    output = Path(args.lef)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lef.py: {args.cell} written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
