# ----------------------------------------------------------------------------------------------
# iguma_clamp.py: the RC-triggered rail clamp cell
# ----------------------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iguma_clamp.py
# writes build/gds/iguma_clamp.gds (relative to the project's root).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import label, layer, new_layout, on_grid, pcell, place, rect, via, write  # noqa: E402

FOLDER  = os.environ.get("IGUMA_GDS_DIR", "build/gds")
OUTLINE = (189, 4)
THICK_OXIDE = (44, 0)
WIDTH   = 90.0
HEIGHT  = 111.0

# ---- rail widths for 1.3 A -----------------------------------------------------------------------
# SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C):
# TopMetal1 15 mA/um, TopMetal2 16 mA/um, Metal2-5 2 mA/um, Via1-4 0.4 mA, TopVia1 1.4 mA and
# TopVia2 10 mA a via. GND leaves on a TopMetal2 plate over the whole cell, 111 um at the west edge
# (1.78 A); VDD on a TopMetal1 plate whole but for the islands of GND's stacks, 92 um at the west
# edge (1.38 A), with Metal4 and Metal5 of both GND buses run on to that edge. The VDD bus holds
# 3648 vias a level and 946 TopVia1; each GND bus 2280 vias a level, 516 TopVia1 and 72 TopVia2.
# The detector's C has its top plate in the VDD plate.

# ---- slits -------------------------------------------------------------------------------------
# No plate may be wider than 30 um without a slit (Slt.c). The slits run east-west, along the
# current, each between solid ends and clear of the via stacks; TopMetal1's skip the MIMs, which
# need none.
TM1_SLITS    = [(2.0, 13.5, 87.0, 15.5), (48.5, 58.0, 78.0, 60.0), (48.5, 78.0, 52.0, 80.0),
                (74.0, 78.0, 88.0, 80.0), (74.0, 96.0, 88.0, 98.0)]
TM2_SLIT_Y   = [28.0, 56.0, 80.0]
TM2_SLIT_X   = [(2.0, 43.0), (46.0, 87.0)]
ISLAND       = 1.64              # TopMetal1 spacing around GND's islands in the VDD plate
SLIT         = 2.0

# ---- big device, um ----------------------------------------------------------------------------
# Two rows of 140 fingers of 10 um, drains facing the VDD bus between them and sources the GND
# buses outside, which lie on the guard ring's substrate ties. Each row's gates are joined by a
# poly bar on the VDD side, contacted between the drain strips and strapped to TRIG on Metal2.
FINGERS      = 140
FINGER_W     = 10.0
PITCH        = 0.51              # of the kit's PCell at l 0.13 um
ROW_X        = 5.0               # west end of both rows' Activ
ROW_LENGTH   = FINGERS * PITCH + 0.3
ROW_A        = 7.6               # south row's Activ, drains north
ROW_B        = 30.5              # north row's Activ, mirrored, drains south
GND_SOUTH    = (0.5, 7.0)        # ptap strips under the GND buses
GND_NORTH    = (41.1, 47.6)
VDD_BUS      = (18.55, 29.55)
RING_X       = (2.0, 79.0)       # west edges of the ring's 1 um side bars
STACK_X      = (3.5, 77.0)       # the buses' via stacks
VDD_STACK    = (18.85, 29.25)    # 0.6 um inside the bus: TRIG's Metal2 runs beside it
TRIG_STRAP   = (77.4, 78.2)      # Metal2 from both rows' TRIG buses north to the chain
VDD_STRAP    = (0.4, 1.6)        # Metal3 from the VDD bus north to the chain's VDD rail

# ---- detector, um ------------------------------------------------------------------------------
# R runs as 30 rppd segments in series under C, whose top plate is part of the VDD plate; R's far
# end drops on Metal1 to the north GND bus's tie just south of it.
SEGMENTS     = 30
SEGMENT_L    = 46.4
SEGMENT_X    = 4.0
SEGMENT_PITCH = 1.5
SEGMENT_Y    = 50.0              # south end of each body
C_SIDE       = 44.0
C_AT         = (3.5, 51.5)
CN1_SIDE     = 15.0
CN1_AT       = (55.5, 84.0)
NORTH_RAIL   = (109.3, 110.5)    # VDD on Metal3 along the north edge

# ---- inverter chain, um --------------------------------------------------------------------------
# nmos in a row over a substrate tie, pmos in one NWell above, each inverter a column; drains
# face each other across the gap, and each column's gates are joined on Metal2 at its west end.
NMOS_Y       = 52.0
PMOS_Y       = 60.0
PTAP_ROW     = (53.0, 49.4, 89.0, 51.1)
GND_STACK    = (81.0, 49.4, 87.0, 51.4)
COLUMNS      = {"inv1": 55.0, "inv3": 71.0}
NWELL        = (51.6, 58.4, 86.0, 77.5)
NTAPS        = [(52.1, 63.0), (67.0, 63.0), (81.5, 63.0)]  # west edge, south end; 1 um wide, 10 um long
TRIG_PORT    = (56.0, 56.5)      # Metal2 from the strap to the east edge
N1_STACK     = 69.0              # n1 up to its capacitor's bottom plate, clear of VDD's risers


def um(value):
    return f"{on_grid(value):g}u"


# ----------------------------------------------------------------------------------------------
# A multi-finger MOS device with its fingers upright
# ----------------------------------------------------------------------------------------------
# Sources are the even strips and run away from the gate bar; drains cross the bar to a Metal1
# rail beyond it. The bar is contacted once, under a Metal1 pad west of the first strip.
def mos(cell, kind, w, l, ng, x, y, flip=False):
    layout = cell.layout()
    device = pcell(layout, kind, w=um(w), l=um(l), ng=str(ng))
    height = w / ng
    if flip:
        place(cell, device, x, y + height, mirror=True)
    else:
        place(cell, device, x, y)
    pitch = l + 0.38
    strips = [x + 0.07 + pitch * i for i in range(ng + 1)]
    gates = [x + 0.34 + pitch * i for i in range(ng)]
    sign = -1 if flip else 1
    edge = y if flip else y + height          # the Activ edge beside the gate bar
    far = y + height if flip else y           # the Activ edge the sources leave by

    def span(offset_a, offset_b):
        a, b = edge + sign * offset_a, edge + sign * offset_b
        return min(a, b), max(a, b)

    bar = span(0.18, 0.60)
    rect(cell, "GatPoly", x - 0.62, bar[0], gates[-1] + l + 0.1, bar[1])
    if kind.endswith("HV"):
        cover = span(-0.62, 1.30)
        box = pya.DBox(x - 0.9, cover[0], strips[-1] + 0.16 + 0.62, cover[1])
        cell.shapes(layout.layer(*THICK_OXIDE)).insert(box)
    middle = sum(bar) / 2
    rect(cell, "Cont", x - 0.45, middle - 0.08, x - 0.29, middle + 0.08)
    pad = (x - 0.50, middle - 0.18, x - 0.24, middle + 0.18)
    rect(cell, "Metal1", *pad)

    drain_rail = span(0.80, 1.10)
    rect(cell, "Metal1", strips[1], drain_rail[0], strips[-1 if ng % 2 else -2] + 0.16, drain_rail[1])
    for i, strip in enumerate(strips):
        if i % 2:
            low, high = sorted((edge, drain_rail[1] if not flip else drain_rail[0]))
            rect(cell, "Metal1", strip, low, strip + 0.16, high)
    return {"strips": strips, "pad": pad, "drain_rail": drain_rail, "far": far, "height": height,
            "sign": sign}


def sources_to(cell, device, level):
    """Runs every source strip from its Activ edge to the y of a rail or tie."""
    for i, strip in enumerate(device["strips"]):
        if i % 2 == 0:
            rect(cell, "Metal1", strip, device["far"], strip + 0.16, level)


# ----------------------------------------------------------------------------------------------
# Big device, its buses and the guard ring
# ----------------------------------------------------------------------------------------------
def big_row(cell, y, flip):
    """One row: PCell, source and drain strips to the buses, gate bar, contacts and TRIG bus."""
    layout = cell.layout()
    device = pcell(layout, "nmos", w=um(FINGERS * FINGER_W), l="0.13u", ng=str(FINGERS))
    place(cell, device, ROW_X, y + FINGER_W if flip else y, mirror=flip)
    strips = [ROW_X + 0.07 + PITCH * i for i in range(FINGERS + 1)]
    gates = [ROW_X + 0.34 + PITCH * i for i in range(FINGERS)]
    top = y + FINGER_W
    if flip:
        bar = (y - 0.60, y - 0.18)
        drain_end, source_end = VDD_BUS[1] - 0.1, GND_NORTH[0] + 0.1
        drain_from, source_from = y, top
    else:
        bar = (top + 0.18, top + 0.60)
        drain_end, source_end = VDD_BUS[0] + 0.1, GND_SOUTH[1] - 0.1
        drain_from, source_from = top, y
    middle = sum(bar) / 2

    # ---- gates: bar, a contact beside each source strip under a Metal1 island ----------------
    rect(cell, "GatPoly", ROW_X - 0.1, bar[0], strips[-1] + 0.26, bar[1])
    contact = layout.create_cell("gate_contact")
    rect(contact, "Cont", 0.0, -0.08, 0.16, 0.08)
    rect(contact, "Metal1", -0.05, -0.20, 0.21, 0.20)
    rect(contact, "Via1", -0.015, -0.095, 0.175, 0.095)
    cell.insert(pya.DCellInstArray(contact.cell_index(), pya.DTrans(pya.DVector(strips[0], middle)),
                                   pya.DVector(2 * PITCH, 0), pya.DVector(0, 0), FINGERS // 2 + 1, 1))
    rect(cell, "Metal2", ROW_X - 0.3, middle - 0.25, TRIG_STRAP[1], middle + 0.25)

    # ---- strips on to the buses ---------------------------------------------------------------
    for i, strip in enumerate(strips):
        if i % 2:
            rect(cell, "Metal1", strip, drain_from, strip + 0.16, drain_end)
        else:
            rect(cell, "Metal1", strip, source_from, strip + 0.16, source_end)
    return middle


def draw_big(cell):
    layout = cell.layout()

    # ---- guard ring: the two GND bus ties and two side bars -------------------------------------
    for low, high in (GND_SOUTH, GND_NORTH):
        place(cell, pcell(layout, "ptap1", w=um(RING_X[1] + 1.0 - RING_X[0]), l=um(high - low)),
              RING_X[0], low)
    for x in RING_X:
        place(cell, pcell(layout, "ptap1", w="1u", l=um(GND_NORTH[0] - GND_SOUTH[1])), x, GND_SOUTH[1])
        rect(cell, "Metal1", x + 0.03, GND_SOUTH[1] - 0.5, x + 0.97, GND_NORTH[0] + 0.5)

    trig_south = big_row(cell, ROW_A, flip=False)
    trig_north = big_row(cell, ROW_B, flip=True)

    # ---- buses: GND up to TopMetal2 through islands in the VDD plate, VDD up to TopMetal1 --------
    for low, high in (GND_SOUTH, GND_NORTH):
        via(cell, "Metal1", "TopMetal2", STACK_X[0], low, STACK_X[1], high)
        for metal in ("Metal4", "Metal5"):
            rect(cell, metal, 0.0, low + 0.3, STACK_X[0] + 1.0, high - 0.3)
    rect(cell, "Metal1", ROW_X - 0.2, VDD_BUS[0], STACK_X[1], VDD_BUS[1])
    via(cell, "Metal1", "TopMetal1", STACK_X[0], VDD_STACK[0], STACK_X[1], VDD_STACK[1])
    rect(cell, "Metal3", VDD_STRAP[0], VDD_STACK[0] + 0.3, ROW_X + 1.0, VDD_STACK[1] - 0.3)

    # ---- TRIG: both rows' buses joined east of the rows ---------------------------------------
    rect(cell, "Metal2", TRIG_STRAP[0], trig_south - 0.25, TRIG_STRAP[1], TRIG_PORT[1])


# ----------------------------------------------------------------------------------------------
# Detector: R under C
# ----------------------------------------------------------------------------------------------
def draw_detector(cell):
    layout = cell.layout()
    resistor = pcell(layout, "rppd", w="0.5u", l=um(SEGMENT_L))
    xs = [SEGMENT_X + SEGMENT_PITCH * i for i in range(SEGMENTS)]
    for x in xs:
        place(cell, resistor, x, SEGMENT_Y)
    bottom = (SEGMENT_Y - 0.43, SEGMENT_Y - 0.13)
    top = (SEGMENT_Y + SEGMENT_L + 0.13, SEGMENT_Y + SEGMENT_L + 0.43)

    # ---- series: even pairs joined at the north heads, odd pairs at the south heads -------------
    for i in range(SEGMENTS - 1):
        y1, y2 = top if i % 2 == 0 else bottom
        rect(cell, "Metal1", xs[i] + 0.02, y1, xs[i + 1] + 0.48, y2)

    # ---- GND at the first segment's south head, det at the last one's -------------------------
    rect(cell, "Metal1", xs[0] + 0.02, GND_NORTH[1] - 0.2, xs[0] + 0.48, bottom[1])

    det = (48.8, bottom[0] - 0.8, 50.8, bottom[1] + 0.8)
    rect(cell, "Metal1", xs[-1] + 0.02, bottom[0], det[2], bottom[1])
    via(cell, "Metal1", "Metal5", *det)

    # ---- C, its top plate on VDD -------------------------------------------------------------
    place(cell, pcell(layout, "cmim", w=um(C_SIDE), l=um(C_SIDE)), *C_AT)
    rect(cell, "Metal5", C_AT[0] + C_SIDE, det[1], det[2], C_AT[1] + 1.0)
    return det


# ----------------------------------------------------------------------------------------------
# Inverter chain and the n1 capacitor
# ----------------------------------------------------------------------------------------------
def draw_chain(cell, det):
    layout = cell.layout()

    # ---- VDD on Metal3 from the big device's bus up the west edge and along the north edge ------
    rect(cell, "Metal3", VDD_STRAP[0], VDD_BUS[0] + 0.3, VDD_STRAP[1], NORTH_RAIL[1])
    rect(cell, "Metal3", VDD_STRAP[0], NORTH_RAIL[0], NWELL[2], NORTH_RAIL[1])

    # ---- substrate tie, well and its ties -----------------------------------------------------
    x1, y1, x2, y2 = PTAP_ROW
    place(cell, pcell(layout, "ptap1", w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    via(cell, "Metal1", "TopMetal2", *GND_STACK)
    rect(cell, "NWell", *NWELL)
    for x, y in NTAPS:
        place(cell, pcell(layout, "ntap1", w="1u", l="10u"), x, y)
        via(cell, "Metal1", "Metal3", x, y + 0.5, x + 1.0, y + 9.5)
        rect(cell, "Metal3", x, y + 0.5, x + 1.0, NORTH_RAIL[1])

    columns = {
        "inv1": (("nmosHV", 16.0, 0.45, 8), ("pmos", 0.5, 5.0, 1)),
        "inv3": (("nmos", 8.0, 0.13, 4), ("pmosHV", 128.0, 0.45, 8)),
    }
    outputs, inputs = {}, {}
    for name, (nspec, pspec) in columns.items():
        x = COLUMNS[name]
        lower = mos(cell, nspec[0], *nspec[1:], x, NMOS_Y)
        upper = mos(cell, pspec[0], *pspec[1:], x, PMOS_Y, flip=True)
        sources_to(cell, lower, y2 - 0.6)

        # ---- pmos sources to a rail and up to VDD on Metal3 ------------------------------------
        rail = upper["far"] + 0.35
        strips = upper["strips"]
        rect(cell, "Metal1", strips[0], rail, strips[-1] + 0.16, rail + 0.4)
        sources_to(cell, upper, rail + 0.2)
        via(cell, "Metal1", "Metal3", strips[0] - 0.1, rail - 0.05, strips[0] + 1.1, rail + 0.45)
        rect(cell, "Metal2", strips[0] - 0.1, rail - 0.05, strips[0] + 1.1, rail + 0.45)
        rect(cell, "Metal3", strips[0] - 0.1, rail, strips[0] + 0.5, NORTH_RAIL[1])

        # ---- drains joined on Metal1 at the first drain strip ------------------------------------
        strip = lower["strips"][1]
        rect(cell, "Metal1", strip, lower["drain_rail"][0], strip + 0.16, upper["drain_rail"][1])
        rect(cell, "Metal1", strip, upper["drain_rail"][0], upper["strips"][1] + 0.16, upper["drain_rail"][1])

        # ---- gates joined on Metal2 at the west pads; inverter 1's pmos gate to GND on Metal1 ----
        pad_low, pad_up = lower["pad"], upper["pad"]
        if name == "inv1":
            rect(cell, "Via1", pad_low[0] + 0.035, (pad_low[1] + pad_low[3]) / 2 - 0.095,
                 pad_low[0] + 0.225, (pad_low[1] + pad_low[3]) / 2 + 0.095)
            rect(cell, "Metal1", x - 1.1, y1, x - 0.9, pad_up[3])
            rect(cell, "Metal1", x - 1.1, pad_up[1], pad_up[2], pad_up[3])
        else:
            for pad in (pad_low, pad_up):
                rect(cell, "Via1", pad[0] + 0.035, (pad[1] + pad[3]) / 2 - 0.095,
                     pad[0] + 0.225, (pad[1] + pad[3]) / 2 + 0.095)
            rect(cell, "Metal2", pad_low[0], pad_low[1], pad_low[2], pad_up[3])
        outputs[name] = (strip, lower["drain_rail"], upper["drain_rail"])
        inputs[name] = pad_low

    # ---- det down to inverter 1's gates ----------------------------------------------------------
    pad = inputs["inv1"]
    rect(cell, "Metal2", det[0] + 0.5, pad[1], det[0] + 1.0, (det[1] + det[3]) / 2)
    rect(cell, "Metal2", det[0] + 0.5, pad[1], pad[2], pad[1] + 0.5)
    label(cell, "Metal2", "det", det[0] + 0.75, (det[3] + pad[1]) / 2)

    # ---- n1 on Metal2 to inverter 3's gates ------------------------------------------------------
    # labelled, so that a bench can probe it in a faulted layout too
    strip, y, pad = outputs["inv1"][0], 57.2, inputs["inv3"]
    rect(cell, "Via1", strip - 0.015, y + 0.06, strip + 0.175, y + 0.25)
    rect(cell, "Metal1", strip - 0.05, y, strip + 0.21, y + 0.31)
    rect(cell, "Metal2", strip - 0.05, y, pad[2], y + 0.31)
    label(cell, "Metal2", "n1", (strip + pad[2]) / 2, y + 0.15)

    # ---- n1 up to the bottom plate of its capacitor, whose top plate is an island of GND ---------
    x = N1_STACK
    rect(cell, "Metal2", x, 57.2, x + 0.5, CN1_AT[1] + 2.0)
    via(cell, "Metal2", "Metal5", x - 0.5, CN1_AT[1] + 0.5, x + 1.0, CN1_AT[1] + 2.0)
    place(cell, pcell(layout, "cmim", w=um(CN1_SIDE), l=um(CN1_SIDE)), *CN1_AT)
    count = int((CN1_SIDE - 2.0 - 0.9) / 1.96) + 1          # TopVia2 0.9 um at a 1.96 um pitch
    start = CN1_SIDE / 2 - (count - 1) * 1.96 / 2 - 0.45
    for i in range(count):
        for j in range(count):
            x1, y1 = CN1_AT[0] + start + 1.96 * i, CN1_AT[1] + start + 1.96 * j
            rect(cell, "TopVia2", x1, y1, x1 + 0.9, y1 + 0.9)

    # ---- TRIG: inverter 3's drains east to the strap and the east edge ---------------------------
    strip, low_rail, _ = outputs["inv3"]
    rect(cell, "Metal1", strip, low_rail[0], TRIG_STRAP[1], low_rail[1])
    rect(cell, "Via1", TRIG_STRAP[0] + 0.3, low_rail[0] + 0.055, TRIG_STRAP[0] + 0.49, low_rail[0] + 0.245)
    rect(cell, "Metal2", TRIG_STRAP[0], TRIG_PORT[0], WIDTH, TRIG_PORT[1])
    return (WIDTH - 0.5, sum(TRIG_PORT) / 2)


# ----------------------------------------------------------------------------------------------
# Plates and ports
# ----------------------------------------------------------------------------------------------
def draw():
    layout = new_layout()
    cell = layout.create_cell("iguma_clamp")
    draw_big(cell)
    det = draw_detector(cell)
    trig_at = draw_chain(cell, det)

    # ---- TopMetal2 for GND over the whole cell, TopMetal1 for VDD around GND's islands -----------
    # Every TopVia2 belongs to GND, so each TopMetal1 shape under one is an island of GND.
    dbu = layout.dbu
    plate = pya.Region(pya.DBox(0, 0, WIDTH, HEIGHT).to_itype(dbu))
    for y in TM2_SLIT_Y:
        for x1, x2 in TM2_SLIT_X:
            plate -= pya.Region(pya.DBox(x1, y, x2, y + SLIT).to_itype(dbu))
    cell.shapes(layer(layout, "TopMetal2")).insert(plate)
    tm1 = pya.Region(cell.begin_shapes_rec(layer(layout, "TopMetal1"))).merged()
    tv2 = pya.Region(cell.begin_shapes_rec(layout.layer(133, 0)))
    islands = tm1.interacting(tv2)
    plate = pya.Region(pya.DBox(0, 0, WIDTH, HEIGHT).to_itype(dbu))
    plate -= islands.sized(int(round(ISLAND / dbu)))
    for box in TM1_SLITS:
        plate -= pya.Region(pya.DBox(*box).to_itype(dbu))
    cell.shapes(layer(layout, "TopMetal1")).insert(plate)

    gnd_at = (0.5, HEIGHT / 2)
    vdd_at = (WIDTH - 0.5, HEIGHT / 2)
    label(cell, "TopMetal2", "GND", *gnd_at)
    label(cell, "TopMetal1", "VDD", *vdd_at)
    label(cell, "Metal2", "TRIG", *trig_at)
    cell.shapes(layout.layer(*OUTLINE)).insert(pya.DBox(0, 0, WIDTH, HEIGHT))
    return layout, cell


if __name__ == "__main__":
    os.makedirs(FOLDER, exist_ok=True)
    layout, cell = draw()
    path = os.path.join(FOLDER, "iguma_clamp.gds")
    write(layout, cell, path)
    box = cell.dbbox()
    print(f"iguma_clamp: {box.width():.2f} um x {box.height():.2f} um, written to {path}")
