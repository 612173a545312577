# ----------------------------------------------------------------------------------------------
# passives.py: MIM capacitors and resistors of Iguma's core
# ----------------------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import layer, new_layout, on_grid, pcell, place, rect, via  # noqa: E402

# ---- device sizes, um (MIM: side of the square; resistors: w, l) ------------------------------
SIZES = {
    "Cdc":   {"kind": "cmim",  "w": 45.0,  "l": 45.0},
    "Rd":    {"kind": "rppd",  "w": 2.0,   "l": 9.0},
    "Cc":    {"kind": "cmim",  "w": 11.2,  "l": 11.2},
    "Ct1":   {"kind": "cmim",  "w": 20.7,  "l": 20.7},
    "Ct2":   {"kind": "cmim",  "w": 9.3,   "l": 9.3},
    "Ro":    {"kind": "rppd",  "w": 2.0,   "l": 4.3},
    "Cd1":   {"kind": "cmim",  "w": 73.0,  "l": 73.0},
    "Cd2":   {"kind": "cmim",  "w": 73.0,  "l": 73.0},
    "Cd3":   {"kind": "cmim",  "w": 73.0,  "l": 73.0},
    "Cd4":   {"kind": "cmim",  "w": 73.0,  "l": 73.0},
    "Rdmp":  {"kind": "rsil",  "w": 4.0,   "l": 4.0},
    "Cv":    {"kind": "cmim",  "w": 40.0,  "l": 40.0},
}

# ---- spacings and pins, um --------------------------------------------------------------------
EDGE        = 1.0      # clear band inside the cell's outline
PLATE_GAP   = 1.0      # Metal5 between bottom plates or islands of different nets
TM1_GAP     = 2.0      # TopMetal1 between different nets
LINK        = 2.2      # TopVia1 row joining a top plate to a bottom plate
TAB         = 3.0      # depth of a via stack at the cell's edge
DEVICE_GAP  = 1.2      # resistor body to substrate tie
PAD         = 2.6      # Metal1 pad beyond a resistor head, under its via stack
HEAD        = 0.45     # reach of a resistor's head beyond its body
OVERLAP     = 1.0      # a plate's extension into the plate it joins
TIE         = 1.0      # width of a substrate tie
SIGNAL_PIN  = 4.0
TANK_PIN    = 8.0      # T1, as narrow as allowed to keep its capacitance down
POWER_PIN   = 12.0
STRAP       = 4.0      # Metal3 and Metal4 supply straps

OUTLINE     = (189, 4)


def um(value):
    return f"{on_grid(value):g}u"


def extent(child, name, x, y):
    """The box of one layer of a child cell placed at (x, y)."""
    box = child.dbbox_per_layer(layer(child.layout(), name))
    return box.moved(pya.DVector(x, y))


# ---- devices ---------------------------------------------------------------------------------
def capacitor(layout, name):
    return pcell(layout, "cmim", w=um(SIZES[name]["w"]), l=um(SIZES[name]["l"]))


class Mim:
    """A cap_cmim placed with its MIM layer's lower-left corner at (x, y)."""

    def __init__(self, cell, name, x, y):
        device = capacitor(cell.layout(), name)
        corner = device.dbbox_per_layer(layer(cell.layout(), "MIM")).p1
        x, y = on_grid(x - corner.x), on_grid(y - corner.y)
        place(cell, device, x, y)
        self.mim = extent(device, "MIM", x, y)
        self.plate = extent(device, "Metal5", x, y)


def plate_margin(layout, name):
    """Metal5 of a MIM's bottom plate beyond its MIM layer."""
    device = capacitor(layout, name)
    return device.dbbox_per_layer(layer(layout, "MIM")).left \
        - device.dbbox_per_layer(layer(layout, "Metal5")).left


def top_margin(layout, name):
    """TopMetal1 of a MIM's top plate beyond its MIM layer (negative when inside it)."""
    device = capacitor(layout, name)
    return device.dbbox_per_layer(layer(layout, "MIM")).left \
        - device.dbbox_per_layer(layer(layout, "TopMetal1")).left


def resistor_outline(layout, name):
    """The box of a resistor's layers around its body's corner."""
    size = SIZES[name]
    return pcell(layout, size["kind"], w=um(size["w"]), l=um(size["l"])).dbbox()


class Resistor:
    """A vertical poly resistor with its body's corner at (x, y); heads south and north."""

    def __init__(self, cell, name, x, y):
        size = SIZES[name]
        device = pcell(cell.layout(), size["kind"], w=um(size["w"]), l=um(size["l"]))
        x, y = on_grid(x), on_grid(y)
        place(cell, device, x, y)
        metal = pya.Region(device.begin_shapes_rec(layer(cell.layout(), "Metal1")))
        heads = sorted((p.bbox().to_dtype(cell.layout().dbu).moved(pya.DVector(x, y))
                        for p in metal.each_merged()), key=lambda box: box.bottom)
        self.south, self.north = heads[0], heads[-1]
        self.box = device.dbbox().moved(pya.DVector(x, y))

    def pad(self, cell, head, depth):
        """Metal1 carried on from a head, away from the body, by depth; returns the pad."""
        if head is self.south:
            box = pya.DBox(head.left, head.top - depth, head.right, head.top)
        else:
            box = pya.DBox(head.left, head.bottom, head.right, head.bottom + depth)
        rect(cell, "Metal1", box.left, box.bottom, box.right, box.top)
        return box


def tie(cell, x1, y1, x2, y2):
    """A ptap1 substrate tie, implant included, inside the box; returns its Metal1."""
    width, height = x2 - x1, y2 - y1
    grown = pcell(cell.layout(), "ptap1", w=um(width), l=um(height)).dbbox()
    device = pcell(cell.layout(), "ptap1", w=um(2 * width - grown.width()),
                   l=um(2 * height - grown.height()))
    x, y = on_grid(x1 - device.dbbox().left), on_grid(y1 - device.dbbox().bottom)
    place(cell, device, x, y)
    return extent(device, "Metal1", x, y)


def stack(cell, bottom, top, box):
    """A via stack filling box, with every metal from bottom to top drawn over the whole box."""
    box = pya.DBox(on_grid(box.left), on_grid(box.bottom), on_grid(box.right), on_grid(box.top))
    via(cell, bottom, top, box.left, box.bottom, box.right, box.top)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for name in names[names.index(bottom):names.index(top) + 1]:
        rect(cell, name, box.left, box.bottom, box.right, box.top)
    return box


def fill(cell, name, x1, y1, x2, y2):
    return rect(cell, name, on_grid(x1), on_grid(y1), on_grid(x2), on_grid(y2))


def pin(box):
    """A pin on the stacked Metal3 and Metal4 of box."""
    return [("Metal3", box.dup()), ("Metal4", box.dup())]


def outline(cell, width, height):
    cell.shapes(cell.layout().layer(*OUTLINE)).insert(pya.DBox(0, 0, width, height))


# ----------------------------------------------------------------------------------------------
# input_block: Cdc, the DC block
# ----------------------------------------------------------------------------------------------
# The top plate is on B, so that the larger substrate capacitance of the bottom plate loads the
# pad side, where the input match absorbs it.
def draw_input(layout):
    cell = layout.create_cell("input_block")
    margin = plate_margin(layout, "Cdc")

    x = TAB + margin
    y = EDGE + margin
    cap = Mim(cell, "Cdc", x, y)
    centre = on_grid(cap.mim.center().y)
    half = SIGNAL_PIN / 2

    # IN, the bottom plate to the west edge
    west = stack(cell, "Metal3", "Metal5", pya.DBox(0, centre - half, TAB, centre + half))
    fill(cell, "Metal5", 0, centre - half, cap.mim.left, centre + half)

    # B, the top plate to the east edge
    width = on_grid(cap.plate.right + PLATE_GAP + TAB)
    east = stack(cell, "Metal3", "TopMetal1",
                 pya.DBox(width - TAB, centre - half, width, centre + half))
    fill(cell, "TopMetal1", cap.mim.right - 2 * TAB, centre - half, width, centre + half)

    height = on_grid(cap.plate.top + EDGE)
    outline(cell, width, height)
    return cell, {"IN": pin(west), "B": pin(east)}


# ----------------------------------------------------------------------------------------------
# vcas_block: Cv, the cascode-gate decoupling
# ----------------------------------------------------------------------------------------------
def draw_vcas(layout):
    cell = layout.create_cell("vcas_block")
    margin = plate_margin(layout, "Cv")
    half = SIGNAL_PIN / 2

    x = EDGE + margin
    y = TAB + PLATE_GAP + margin
    cap = Mim(cell, "Cv", x, y)
    width = on_grid(cap.plate.right + PLATE_GAP + TAB)
    height = on_grid(cap.plate.top + EDGE)

    # VCAS and EMIT side by side near the south-east corner, to keep the loop small
    vcas_x = on_grid(cap.mim.right - SIGNAL_PIN)
    emit_x = on_grid(vcas_x - 2 * SIGNAL_PIN)
    vcas_y = on_grid(cap.mim.bottom + SIGNAL_PIN)
    emit_y = on_grid(vcas_y + 2 * SIGNAL_PIN)

    # VCAS, top plate
    south_vcas = stack(cell, "Metal3", "TopMetal1",
                       pya.DBox(vcas_x - half, 0, vcas_x + half, TAB))
    fill(cell, "TopMetal1", vcas_x - half, 0, vcas_x + half, cap.mim.bottom + TAB)
    east_vcas = stack(cell, "Metal3", "TopMetal1",
                      pya.DBox(width - TAB, vcas_y - half, width, vcas_y + half))
    fill(cell, "TopMetal1", cap.mim.right - TAB, vcas_y - half, width, vcas_y + half)

    # EMIT, bottom plate
    south_emit = stack(cell, "Metal3", "Metal5", pya.DBox(emit_x - half, 0, emit_x + half, TAB))
    fill(cell, "Metal5", emit_x - half, 0, emit_x + half, cap.mim.bottom)
    east_emit = stack(cell, "Metal3", "Metal5",
                      pya.DBox(width - TAB, emit_y - half, width, emit_y + half))
    fill(cell, "Metal5", cap.mim.right, emit_y - half, width, emit_y + half)

    outline(cell, width, height)
    return cell, {"VCAS": pin(east_vcas) + pin(south_vcas),
                  "EMIT": pin(east_emit) + pin(south_emit)}


# ----------------------------------------------------------------------------------------------
# decap_block: Cd1 to Cd4 and Rdmp
# ----------------------------------------------------------------------------------------------
# Cd1 and Cd2 (south row) share one GND bottom plate, Cd3 and Cd4 (north row) one DMP plate, and
# one TopMetal1 sheet is the VDD top plate of all four. Rdmp sits west of the rows' junction.
def draw_decap(layout):
    cell = layout.create_cell("decap_block")
    names = ["Cd1", "Cd2", "Cd3", "Cd4"]
    side = max(SIZES[name]["w"] for name in names)
    margin = max(plate_margin(layout, name) for name in names)
    column_gap = 2.0
    row_gap = PLATE_GAP + 2 * margin
    half = POWER_PIN / 2

    # damping resistor and its tie
    tie_x = EDGE
    resistor_box = resistor_outline(layout, "Rdmp")
    resistor_x = on_grid(tie_x + TIE + DEVICE_GAP - resistor_box.left)
    x0 = on_grid(resistor_x + resistor_box.right + PLATE_GAP + margin)
    y0 = on_grid(TAB + PLATE_GAP + margin)
    pitch_x = on_grid(side + column_gap)
    pitch_y = on_grid(side + row_gap)

    # capacitors
    caps = {}
    for k, name in enumerate(names):
        caps[name] = Mim(cell, name, x0 + (k % 2) * pitch_x, y0 + (k // 2) * pitch_y)
    ground = caps["Cd1"].plate + caps["Cd2"].plate
    damped = caps["Cd3"].plate + caps["Cd4"].plate
    fill(cell, "Metal5", ground.left, ground.bottom, ground.right, ground.top)
    fill(cell, "Metal5", damped.left, damped.bottom, damped.right, damped.top)
    sheet = caps["Cd1"].mim + caps["Cd4"].mim
    fill(cell, "TopMetal1", sheet.left, sheet.bottom, sheet.right, sheet.top)

    # Rdmp across the gap between the plates, DMP north and GND south
    middle = (ground.top + damped.bottom) / 2
    resistor = Resistor(cell, "Rdmp", resistor_x, middle - SIZES["Rdmp"]["l"] / 2)
    south = resistor.pad(cell, resistor.south, PAD)
    north = resistor.pad(cell, resistor.north, PAD)
    south_stack = stack(cell, "Metal1", "Metal5",
                        pya.DBox(south.left, south.bottom, south.right, south.bottom + PAD - 0.4))
    north_stack = stack(cell, "Metal1", "Metal5",
                        pya.DBox(north.left, north.top - PAD + 0.4, north.right, north.top))
    fill(cell, "Metal5", south_stack.left, south_stack.bottom, ground.left + OVERLAP,
         south_stack.top)
    fill(cell, "Metal5", north_stack.left, north_stack.bottom, damped.left + OVERLAP,
         north_stack.top)
    ties = tie(cell, tie_x, resistor.box.bottom, tie_x + TIE, resistor.box.top)
    fill(cell, "Metal1", ties.left, south.bottom, south.right, south.bottom + 1.0)
    fill(cell, "Metal1", ties.left, south.bottom, ties.right, ties.top)

    width = on_grid(ground.right + PLATE_GAP + TAB)
    height = on_grid(damped.top + EDGE)

    # supply pins, VDD beside GND on each edge
    south_vdd_x = on_grid(ground.right - 2 - half)
    south_gnd_x = on_grid(south_vdd_x - POWER_PIN - 4)
    east_vdd_y = on_grid(ground.bottom + 2 + half)
    east_gnd_y = on_grid(east_vdd_y + POWER_PIN + 4)

    vdd_south = stack(cell, "Metal3", "TopMetal1",
                      pya.DBox(south_vdd_x - half, 0, south_vdd_x + half, TAB))
    fill(cell, "TopMetal1", south_vdd_x - half, 0, south_vdd_x + half, sheet.bottom + TAB)
    vdd_east = stack(cell, "Metal3", "TopMetal1",
                     pya.DBox(width - TAB, east_vdd_y - half, width, east_vdd_y + half))
    fill(cell, "TopMetal1", sheet.right - TAB, east_vdd_y - half, width, east_vdd_y + half)

    gnd_south = stack(cell, "Metal3", "Metal5",
                      pya.DBox(south_gnd_x - half, 0, south_gnd_x + half, TAB))
    fill(cell, "Metal5", south_gnd_x - half, 0, south_gnd_x + half, ground.bottom + OVERLAP)
    gnd_east = stack(cell, "Metal3", "Metal5",
                     pya.DBox(width - TAB, east_gnd_y - half, width, east_gnd_y + half))
    fill(cell, "Metal5", ground.right - OVERLAP, east_gnd_y - half, width, east_gnd_y + half)

    outline(cell, width, height)
    return cell, {"VDD": pin(vdd_south) + pin(vdd_east),
                  "GND": pin(gnd_south) + pin(gnd_east)}


# ----------------------------------------------------------------------------------------------
# load_block: the double-tuned load
# ----------------------------------------------------------------------------------------------
# T1 is a TopMetal1 bus across the north half, over Cc, with a via stack at each end.
# Below Cc the chain runs Cc, Ct1 and Ct2 plate to plate: each bottom plate carries on in
# Metal5 under a TopMetal1 tongue of the next top plate. RFOUT stays in the south, two plates
# away from T1, and each resistor has a tie of its own on GND.
def draw_load(layout):
    cell = layout.create_cell("load_block")
    margin = {name: plate_margin(layout, name) for name in ("Cc", "Ct1", "Ct2")}
    top = {name: top_margin(layout, name) for name in ("Cc", "Ct1", "Ct2")}
    side = {name: SIZES[name]["w"] for name in ("Cc", "Ct1", "Ct2")}
    rd = SIZES["Rd"]
    ro = SIZES["Ro"]
    half = SIGNAL_PIN / 2
    pins = {}

    # ---- south row: Ct2 west of Ct1 ----------------------------------------------------------
    ground_top = EDGE + STRAP
    ro_y = on_grid(ground_top + DEVICE_GAP + HEAD)
    ro_top = ro_y + ro["l"] + HEAD
    plate_bottom = on_grid(ro_top + SIGNAL_PIN)

    ct2_x = EDGE + margin["Ct2"]
    ct2 = Mim(cell, "Ct2", ct2_x, plate_bottom + margin["Ct2"])
    link_left = ct2.plate.right + PLATE_GAP
    tongue_right = on_grid(link_left + LINK)
    ct1_x = on_grid(tongue_right + TM1_GAP + max(top["Ct1"], 0))
    ct1 = Mim(cell, "Ct1", ct1_x, plate_bottom + margin["Ct1"])

    # RFOUT link, Ct1's plate west under Ct2's tongue
    low = max(ct1.mim.bottom, ct2.mim.bottom) + 1
    high = min(ct1.mim.top, ct2.mim.top) - 1
    fill(cell, "Metal5", link_left, low, ct1.plate.left + OVERLAP, high)
    stack(cell, "Metal5", "TopMetal1", pya.DBox(link_left, low, tongue_right, high))
    fill(cell, "TopMetal1", ct2.mim.right - TAB, low, tongue_right, high)

    # ---- Cc above Ct1, T1 bus ----------------------------------------------------------------
    centre_x = on_grid(ct1.mim.center().x)
    link_bottom = on_grid(ct1.plate.top + PLATE_GAP)
    link_top = on_grid(link_bottom + LINK)
    bus_bottom = on_grid(link_top + TM1_GAP)
    cc_y = bus_bottom + max(top["Cc"], 0, (TANK_PIN - side["Cc"]) / 2)
    cc = Mim(cell, "Cc", centre_x - side["Cc"] / 2, cc_y)
    bus_y = on_grid(cc.mim.center().y)
    bus = pya.DBox(0, on_grid(bus_y - TANK_PIN / 2), 0, on_grid(bus_y + TANK_PIN / 2))

    # T2 link, Cc's plate south under Ct1's tongue
    fill(cell, "Metal5", cc.plate.left, link_bottom, cc.plate.right, cc.plate.bottom + OVERLAP)
    stack(cell, "Metal5", "TopMetal1",
          pya.DBox(cc.plate.left, link_bottom, cc.plate.right, link_top))
    fill(cell, "TopMetal1", cc.plate.left, ct1.mim.top - TAB, cc.plate.right, link_top)

    width = on_grid(max(ct1.plate.right, cc.plate.right) + PLATE_GAP + TAB)

    # ---- west: Rd over the west T1 stack, its tie ----------------------------------------------
    rd_x = on_grid(EDGE - resistor_outline(layout, "Rd").left)
    t1_depth = max(TAB, rd_x + rd["w"])
    west = stack(cell, "Metal3", "TopMetal1", pya.DBox(0, bus.bottom, t1_depth, bus.top))
    rd_y = on_grid(bus.top + HEAD + 0.5)
    resistor = Resistor(cell, "Rd", rd_x, rd_y)
    head = resistor.pad(cell, resistor.south, resistor.south.top - bus.top + LINK)
    stack(cell, "Metal1", "Metal3", pya.DBox(head.left, head.bottom, head.right, bus.top))
    rd_tie_x = on_grid(max(resistor.box.right, t1_depth) + DEVICE_GAP)
    rd_tie = tie(cell, rd_tie_x, resistor.box.bottom, rd_tie_x + TIE, resistor.box.top)

    # VDD strap along the north, from Rd's north head to the pin
    vdd_bottom = on_grid(resistor.north.top + PAD)
    vdd_top = vdd_bottom + STRAP
    height = on_grid(vdd_top + EDGE)
    north_pad = resistor.pad(cell, resistor.north, vdd_top - resistor.north.bottom)
    stack(cell, "Metal1", "Metal4",
          pya.DBox(north_pad.left, vdd_bottom, north_pad.right, vdd_top))
    vdd_x = on_grid(EDGE + POWER_PIN / 2)
    vdd_pin = pya.DBox(vdd_x - POWER_PIN / 2, vdd_bottom, vdd_x + POWER_PIN / 2, height)
    fill(cell, "Metal3", EDGE, vdd_bottom, vdd_pin.right, vdd_top)
    fill(cell, "Metal4", EDGE, vdd_bottom, vdd_pin.right, vdd_top)
    fill(cell, "Metal3", vdd_pin.left, vdd_pin.bottom, vdd_pin.right, vdd_pin.top)
    fill(cell, "Metal4", vdd_pin.left, vdd_pin.bottom, vdd_pin.right, vdd_pin.top)
    pins["VDD"] = pin(pya.DBox(vdd_pin.left, height - TAB, vdd_pin.right, height))

    # T1 bus from the west stack to the east stack
    east = stack(cell, "Metal3", "TopMetal1", pya.DBox(width - TAB, bus.bottom, width, bus.top))
    fill(cell, "TopMetal1", 0, bus.bottom, width, bus.top)
    pins["T1"] = pin(west) + pin(east)

    # ---- east: T2 and RFOUT ------------------------------------------------------------------
    t2_y = on_grid(ct1.mim.center().y)
    t2 = stack(cell, "Metal3", "TopMetal1", pya.DBox(width - TAB, t2_y - half, width, t2_y + half))
    fill(cell, "TopMetal1", ct1.mim.right - TAB, t2_y - half, width, t2_y + half)
    pins["T2"] = pin(t2)

    ro_x = on_grid(ct1.plate.right - ro["w"] - 1.0)
    output = Resistor(cell, "Ro", ro_x, ro_y)
    rf_pad = output.pad(cell, output.north, plate_bottom - output.north.bottom)
    rf = stack(cell, "Metal1", "Metal5",
               pya.DBox(rf_pad.left, plate_bottom - SIGNAL_PIN, rf_pad.right, plate_bottom + 0.5))
    fill(cell, "Metal3", rf.left, rf.bottom, width, plate_bottom)
    fill(cell, "Metal4", rf.left, rf.bottom, width, plate_bottom)
    pins["RFOUT"] = pin(pya.DBox(width - TAB, rf.bottom, width, plate_bottom))

    # ---- south: GND strap, tie and pin -------------------------------------------------------
    fill(cell, "Metal3", EDGE, EDGE, width - EDGE, ground_top)
    fill(cell, "Metal4", EDGE, EDGE, width - EDGE, ground_top)
    south_tie = tie(cell, EDGE + 1, EDGE + 1.5, width - EDGE - 1, EDGE + 1.5 + TIE)
    ground_pad = output.pad(cell, output.south, output.south.top - south_tie.bottom)
    stack(cell, "Metal1", "Metal4",
          pya.DBox(ground_pad.left, EDGE, ground_pad.right, ground_top))
    fill(cell, "Metal5", ct2.plate.left, EDGE, ct2.plate.right, ct2.plate.bottom + OVERLAP)
    stack(cell, "Metal3", "Metal5", pya.DBox(ct2.plate.left, EDGE, ct2.plate.right, ground_top))
    stitch = pya.DBox(south_tie.right - 2, EDGE, south_tie.right, ground_top)
    stack(cell, "Metal1", "Metal3", stitch)
    gnd_x = on_grid(ct2.plate.center().x)
    gnd_pin = pya.DBox(gnd_x - POWER_PIN / 2, 0, gnd_x + POWER_PIN / 2, ground_top)
    fill(cell, "Metal3", gnd_pin.left, 0, gnd_pin.right, gnd_pin.top)
    fill(cell, "Metal4", gnd_pin.left, 0, gnd_pin.right, gnd_pin.top)
    pins["GND"] = pin(pya.DBox(gnd_pin.left, 0, gnd_pin.right, TAB))

    # Rd's tie returns to the GND strap on Metal2, clear of every via stack
    line = on_grid(rd_tie.center().x)
    fill(cell, "Metal2", line - 0.5, south_tie.bottom, line + 0.5, rd_tie.top)
    via(cell, "Metal1", "Metal2", line - 0.5, rd_tie.bottom, line + 0.5, rd_tie.top)
    via(cell, "Metal1", "Metal2", line - 0.5, south_tie.bottom, line + 0.5, south_tie.top)

    outline(cell, width, height)
    return cell, pins


# ----------------------------------------------------------------------------------------------
# all four
# ----------------------------------------------------------------------------------------------
def draw(layout):
    blocks = {}
    for function in (draw_input, draw_load, draw_decap, draw_vcas):
        cell, pins = function(layout)
        blocks[cell.name] = (cell, pins)
    return blocks


if __name__ == "__main__":
    layout = new_layout()
    folder = os.environ.get("PASSIVES_GDS", ".")
    for name, (cell, _) in draw(layout).items():
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(folder, f"{name}.gds"), options)
