# ----------------------------------------------------------------------------------------------
# common.py: layers, kit PCells, vias and labels for Iguma's layout
# ----------------------------------------------------------------------------------------------
# Run inside `klayout -zz -r`, with KLAYOUT_PATH at the kit's klayout folder so that the kit's
# PCell library SG13_dev is registered. Coordinates are in um.
import pya

# ---- layers (GDS layer, datatype) -------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Via3":      (49, 0),
    "Via4":      (66, 0),
    "TopVia1":   (125, 0),
    "TopVia2":   (133, 0),
    "MIM":       (36, 0),
    "SalBlock":  (28, 0),
    "EXTBlock":  (111, 0),
}

# a label on metal: text datatype 25 of the same layer
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# ---- minimum width and space per metal, um ----------------------------------------------------
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.00}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
             "TopMetal1": 1.64, "TopMetal2": 2.00}


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, name, **params):
    """A variant of one of the kit's PCells (library SG13_dev); sizes as strings, such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} is not registered: is KLAYOUT_PATH set?")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Places child in parent at (x, y) um; rotation in degrees (0, 90, 180, 270), mirror about x."""
    trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
    return parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, name, text, x, y):
    """A port or net name on metal, at a point inside that metal's shape."""
    number, _ = LAYERS[name]
    index = cell.layout().layer(number, TEXT_DATATYPE)
    cell.shapes(index).insert(pya.DText(text, x, y))


# ---- vias -------------------------------------------------------------------------------------
# Via1-4 are 0.19 um at 0.41 um, but the kit spreads the columns of an array of more than 3 x 3
# to 0.48 um (V*.b1) and keeps its rows at 0.41 um; TopVia1 is 0.42 um at 0.84 um, TopVia2 0.9 um at 1.96 um. Placements snap to the 5 nm
# grid, since a stack centred off grid fails the deck.
VIA_PITCH    = 0.41
ARRAY_PITCH  = 0.48
VIA_MARGIN   = 0.15
GRID         = 0.005
_via_cache = {}


def on_grid(value):
    return round(value / GRID) * GRID


def _count(span, pitch, margin):
    return max(1, int((span - 2 * margin) // pitch))


def via(cell, bottom, top, x1, y1, x2, y2):
    """A via stack from metal bottom to metal top inside the box (x1, y1)-(x2, y2), centred in it.

    The kit's via_stack PCell draws every metal between bottom and top with the right enclosures;
    the box must be at least one via plus its enclosures wide in each direction."""
    layout = cell.layout()
    w, h = abs(x2 - x1), abs(y2 - y1)
    columns = _count(w, VIA_PITCH, VIA_MARGIN)
    rows = _count(h, VIA_PITCH, VIA_MARGIN)
    if columns > 3 and rows > 3:
        columns = _count(w, ARRAY_PITCH, VIA_MARGIN)
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if METALS.index(top) >= METALS.index("TopMetal1") > METALS.index(bottom) - 1:
        params["vt1_columns"] = _count(w, 0.84, 0.5)
        params["vt1_rows"] = _count(h, 0.84, 0.5)
    if top == "TopMetal2":
        params["vt2_columns"] = _count(w, 1.96, 1.0)
        params["vt2_rows"] = _count(h, 1.96, 1.0)
    # keyed by layout too: a cell of a layout that is gone must not be reused
    key = (id(layout),) + tuple(sorted(params.items()))
    if key not in _via_cache:
        _via_cache[key] = (layout, pcell(layout, "via_stack", **params))
    stack = _via_cache[key][1]
    box = stack.dbbox()
    place(cell, stack, on_grid((x1 + x2) / 2 - box.center().x),
          on_grid((y1 + y2) / 2 - box.center().y))
    return stack


def ptap(cell, x1, y1, x2, y2):
    """A substrate tie (kit PCell ptap1) filling the box; its Metal1 is the GND contact."""
    tie = pcell(cell.layout(), "ptap1", w=f"{abs(x2 - x1):.3f}u", l=f"{abs(y2 - y1):.3f}u")
    place(cell, tie, min(x1, x2), min(y1, y2))
    return tie


def strap(cell, name, x1, y1, x2, y2):
    """A metal rectangle checked against the layer's minimum width."""
    if min(abs(x2 - x1), abs(y2 - y1)) < MIN_WIDTH[name] - 1e-9:
        raise ValueError(f"{name} strap {x1},{y1} {x2},{y2} is narrower than {MIN_WIDTH[name]} um")
    return rect(cell, name, x1, y1, x2, y2)


def write(layout, top, path):
    """Writes the GDS with top as its only top cell (PCell variants below it)."""
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    layout.write(path)


# ---- multi-finger MOS with source and drain combs ---------------------------------------------
# Odd strips are the drain and leave north into a Metal2 bus, even strips the source and leave
# south into another. Each strip takes Via1 on its own half of the finger only, so that the two
# combs' Metal2 never run side by side. A poly bar south of the Activ joins the gates, contacted
# at each finger under a Metal1 strap; the caller runs the strap on to the gate's feed.
DRAIN_BUS    = (0.3, 1.3)        # above the Activ
SOURCE_BUS   = (-2.0, -1.0)      # below it
GATE_BAR     = (-0.72, -0.30)    # poly
GATE_STRAP   = (-0.77, -0.35)    # Metal1
STRIP_HALF   = 0.13
VIA1_SIDE    = 0.19
VIA1_ENDCAP  = 0.05


def boxes(cell, name):
    """The distinct boxes of one layer under cell, in um."""
    found = set()
    shapes = cell.begin_shapes_rec(layer(cell.layout(), name))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        shapes.next()
    return [pya.DBox(*box) for box in sorted(found)]


def via1_column(cell, x, y1, y2):
    """A single column of Via1 centred on x between y1 and y2."""
    count = int((y2 - y1 - 2 * VIA1_ENDCAP - VIA1_SIDE) // VIA_PITCH) + 1
    span = (count - 1) * VIA_PITCH + VIA1_SIDE
    y = y1 + (y2 - y1 - span) / 2
    for _ in range(count):
        rect(cell, "Via1", x - VIA1_SIDE / 2, y, x + VIA1_SIDE / 2, y + VIA1_SIDE)
        y += VIA_PITCH


def comb_mos(layout, name, kind, width, fingers, length=0.13):
    """A kit MOS PCell of `fingers` gates with its combs, as cell `name` (origin at the Activ's
    lower left). Returns the cell and its pins {"D", "S": Metal2 buses, "G": Metal1 strap}."""
    cell = layout.create_cell(name)
    device = pcell(layout, kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    place(cell, device, 0, 0)
    height = device.dbbox_per_layer(layer(layout, "Activ")).height()
    gates = [box for box in boxes(device, "GatPoly") if box.height() > height]
    strips = sorted({round(box.center().x, 3) for box in boxes(device, "Metal1")
                     if abs(box.height() - height) < 1e-6})
    middle = height / 2

    # strips, vias and combs
    for k, x in enumerate(strips):
        if k % 2:
            y1, y2, top = middle + 0.1, height, height + DRAIN_BUS[1]
            rect(cell, "Metal2", x - STRIP_HALF, y1, x + STRIP_HALF, top)
        else:
            y1, y2 = 0.0, middle - 0.1
            rect(cell, "Metal2", x - STRIP_HALF, SOURCE_BUS[0], x + STRIP_HALF, y2)
        rect(cell, "Metal1", x - STRIP_HALF, y1, x + STRIP_HALF, y2)
        via1_column(cell, x, y1, y2)
    drains, sources = strips[1::2], strips[0::2]
    drain_bus = pya.DBox(drains[0] - STRIP_HALF, height + DRAIN_BUS[0],
                         drains[-1] + STRIP_HALF, height + DRAIN_BUS[1])
    source_bus = pya.DBox(sources[0] - STRIP_HALF, SOURCE_BUS[0],
                          sources[-1] + STRIP_HALF, SOURCE_BUS[1])
    for box in (drain_bus, source_bus):
        rect(cell, "Metal2", box.left, box.bottom, box.right, box.top)

    # gate bar, contacts and strap
    bar = (gates[0].left - 0.1, gates[-1].right + 0.1)
    rect(cell, "GatPoly", bar[0], GATE_BAR[0], bar[1], GATE_BAR[1])
    for gate in gates:
        centre = gate.center().x
        rect(cell, "GatPoly", gate.left, GATE_BAR[1], gate.right, -0.18)
        rect(cell, "Cont", centre - 0.08, -0.59, centre + 0.08, -0.43)
    strap = pya.DBox(bar[0], GATE_STRAP[0], bar[1], GATE_STRAP[1])
    rect(cell, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    return cell, {"D": drain_bus, "S": source_bus, "G": strap}


def place_pins(parent, child, pins, x, y, rotation=0, mirror=False):
    """Places child as place() does and returns its pins moved into parent's coordinates."""
    place(parent, child, x, y, rotation, mirror)
    trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
    return {net: box.transformed(trans) for net, box in pins.items()}
