# ----------------------------------------------------------------------------------------------
# iguma_pad.py: the RF and control pad cells with ESD
# ----------------------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iguma_pad.py
# writes build/gds/iguma_pad.gds and build/gds/iguma_pad_in.gds (relative to the project's root).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, label, new_layout, on_grid, pcell, place, rect, via, write  # noqa: E402

FOLDER  = os.environ.get("IGUMA_GDS_DIR", "build/gds")
OUTLINE = (189, 4)
PIN     = 2              # datatype of the kit's pin shapes

# ---- floorplan, um -----------------------------------------------------------------------------
# The pad takes the west 80 um and the two diodes stand in a column east of it, PAD combs facing
# the pad and rail combs on the east edge. The control pad adds a band below for its secondary
# stage and is otherwise the same cell moved up.
WIDTH        = 100.0
HEIGHT       = 81.0
BAND         = 19.0              # the control pad's secondary stage
PAD_SIZE     = 80.0
PAD_CENTRE   = (40.0, 40.5)
PAD_FLAT     = 16.575            # half length of the octagon's straight sides
PAD_RING     = 35.93             # inner half width of the pad's TopMetal1 ring

# The kit recommends 11.2 um from the pad's passivation opening to any Activ (Pad.d1R), which puts
# the diodes' Activ at x = 77.9 + 11.2 and their rail combs within 0.34 um of the east edge.
DIODE_X      = 88.68
DIODE_GAP    = 4.9
EDGE         = 1.0               # below the lower diode and above the upper one

# TopMetal1 leaves the pad across its straight east side only and runs on for 7 um (Pad.fR).
# Across a slanted side it would leave a notch (TM1.b).
EXIT_WIDTH   = 10.0

# Both bars lie in the gap between the diodes. No rail runs over a PAD finger, which would add
# its overlap to the pad's capacitance.
BAR_INSET    = 0.5               # via stacks end short of a bar's ends
BAR_STACK    = 5.8               # length of the GND bar's stack, clear of the VDD riser

# ---- secondary stage of the control pad, um (in the band) -------------------------------------
# Its Activ keeps 11.2 um from the pad's opening too, which puts the MOS devices and the ties
# south-east of the octagon's corner; Rs is poly and may sit closer. The nmos stands north of the
# CORE strip and the pmos south of it, each with its drains on the strip.
RS_W, RS_L   = 4.0, 12.0         # rppd, about 800 ohm
RS_AT        = (42.0, 10.0)      # south-west corner of the body, laid east-west
MOS_L        = 0.13
NMOS_W       = 10.0              # circuits/iguma_pad_in.spice
NMOS_FINGERS = 8
NMOS_X       = 67.0              # west end of the nmos's Activ
NMOS_Y       = 14.2              # Activ's south edge, 0.22 um of Metal1 space above the strip
PMOS_W       = 50.0
PMOS_FINGERS = 16
PMOS_X       = 70.6
PMOS_Y       = 6.575             # Activ's south edge, its north edge 0.3 um short of the strip
FINGER_PITCH = 0.51              # of the kit's PCell at l 0.13 um
POLY_BAR     = 0.42              # gates joined beyond their 0.18 um end cap
STRIP_END    = 79.2              # east end of the CORE strip from Rs's east head
WELL         = (70.1, 4.6, 82.0, 10.5)   # NWell around the pmos and its tie
NTAP         = (80.3, 5.5, 9.5)          # x, y span of the NWell tie, 1 um wide
PTAP         = (70.0, 16.5, 86.0, 18.5)
PAD_TAP      = (33.0, 8.0, 39.5, 16.0)   # TopMetal1 down to Metal1 beside Rs
CORE_PORT    = (55.0, 58.5)      # Metal3 to the south edge
VDD_BAND     = (5.5, 9.0)        # Metal3 from the NWell tie to the VDD riser

# ---- pull-down of the control pad, um (in the band, east of Rs's east end) -------------------
# The 150 um device stands south of the CORE strip and west of the pmos's well, its drains up to
# the strip and its gates joined by a poly bar to the south. Its sources join on Metal2, which
# also takes the tie to its west and runs north-east to the GND tie. Each Activ must stand inside
# PULL_ROOM.
PULL_ROOM        = (53.5, 1.0, 69.2, 9.7)
PULL_W           = 150.0         # circuits/iguma_pad_in.spice
PULL_FINGERS     = 24
PULL_AT          = (56.0, 3.2)   # south-west corner of its Activ
PULL_TIE         = (54.0, 3.2, 55.0, 8.8)
SOURCE_BAR       = (3.6, 4.8)    # Metal2 across the sources
GND_RISER        = (68.9, 69.9)  # Metal2 north, x span
GND_RUN          = (17.0, 18.0)  # Metal2 east into the GND tie's stack, y span

# ---- the pull-down's gate: Ct from VDD, Rt from TRIG, um (west of the pull-down) --------------
# Ct fills the band's west end under the pad's corner, its top plate on GATE. Its Metal5 bottom
# plate takes VDD along the south edge from a Metal3 drop beside the VDD band. Rt's four segments
# lie east-west between Rs and GATE's Metal1 line, joined end to end in a meander; TRIG leaves its
# north segment on Metal3 for the south edge.
CT_W, CT_L       = 30.0, 16.0    # cap_cmim, about 0.72 pF
CT_AT            = (1.0, 1.6)    # south-west corner of the MIM
GATE_STACK       = (32.2, 1.8, 35.2, 4.6)    # Metal1 up to TopMetal1
GATE_JOIN        = (29.5, 2.2, 33.0, 4.4)    # TopMetal1 onto Ct's top plate
GATE_LINE        = 32.2          # west end of GATE's Metal1 line under Rt
RT_W, RT_L       = 0.5, 12.0     # rppd, about 6.3 kohm each
RT_X             = 40.6          # west end of each body
RT_Y             = (7.8, 6.4, 5.0, 3.6)      # south edges, from TRIG to GATE
TRIG_STACK       = (52.0, 7.4, 53.4, 8.8)    # Metal1 up to Metal3
VDD_RUN          = (0.4, 0.3, 88.0, 1.3)     # Metal5 along the south edge
VDD_DROP         = (86.0, 88.0)  # Metal3 down from the VDD band, x span


def um(value):
    return f"{on_grid(value):g}u"


def outline(cell, width, height):
    cell.shapes(cell.layout().layer(*OUTLINE)).insert(pya.DBox(0, 0, width, height))


def boxes(child, number, datatype, trans):
    """The merged shapes of one layer of a child placed with trans, in um, west to east."""
    region = pya.Region(child.begin_shapes_rec(child.layout().layer(number, datatype)))
    dbu = child.layout().dbu
    found = [p.bbox().to_dtype(dbu).transformed(trans) for p in region.merged().each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def diode(cell, model, y_bottom):
    """An esd PCell flipped upside down with its foot at y_bottom: its pins in cell um."""
    device = pcell(cell.layout(), "esd", model=model)
    height = device.dbbox().height()
    trans = pya.DTrans(0, True, pya.DVector(DIODE_X, y_bottom + height))
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    pad, rail = boxes(device, 10, PIN, trans)
    bar, = boxes(device, 8, PIN, trans)
    return {"pad": pad, "rail": rail, "bar": bar}


# ----------------------------------------------------------------------------------------------
# Pad and primary clamps, shared by both cells
# ----------------------------------------------------------------------------------------------
# Flipped, diodevdd has its GND bar at its top and diodevss its VDD bar at its foot.
def draw_primary(cell, base):
    layout = cell.layout()
    centre = (PAD_CENTRE[0], PAD_CENTRE[1] + base)

    # ---- pad and diodes --------------------------------------------------------------------
    place(cell, pcell(layout, "bondpad", diameter=um(PAD_SIZE), bottomMetal="TM1"), *centre)
    low = diode(cell, "diodevdd_2kv", base + EDGE)
    high = diode(cell, "diodevss_2kv", low["bar"].top + DIODE_GAP)

    # ---- PAD: both combs up to TopMetal1, joined to the pad's east side ----------------------
    for comb in (low["pad"], high["pad"]):
        via(cell, "Metal2", "TopMetal1", comb.left, comb.bottom, comb.right, comb.top)
    rect(cell, "TopMetal1", low["pad"].left, low["pad"].bottom, low["pad"].right, high["pad"].top)
    east = centre[0] + PAD_SIZE / 2
    rect(cell, "TopMetal1", east, centre[1] - EXIT_WIDTH / 2, low["pad"].right, centre[1] + EXIT_WIDTH / 2)

    # ---- VDD on Metal3: diodevdd's comb up a riser to diodevss's well bar --------------------
    comb, bar = low["rail"], high["bar"]
    via(cell, "Metal2", "Metal3", comb.left, comb.bottom, comb.right, comb.top)
    via(cell, "Metal1", "Metal3", bar.left + BAR_INSET, bar.bottom, bar.right - BAR_INSET, bar.top)
    rect(cell, "Metal3", bar.left + BAR_INSET, bar.bottom, WIDTH, bar.top)
    rect(cell, "Metal3", comb.left, comb.bottom, WIDTH, bar.top)

    # ---- GND on Metal4: diodevss's comb down a riser to diodevdd's substrate bar --------------
    # The riser crosses the VDD riser with no via between them.
    comb, bar = high["rail"], low["bar"]
    via(cell, "Metal2", "Metal4", comb.left, comb.bottom, comb.right, comb.top)
    stack = (bar.left + BAR_INSET, bar.bottom, bar.left + BAR_INSET + BAR_STACK, bar.top)
    via(cell, "Metal1", "Metal4", *stack)
    rect(cell, "Metal4", stack[0], bar.bottom, WIDTH, bar.top)
    rect(cell, "Metal4", comb.left, bar.bottom, WIDTH, comb.top)

    # ---- ports -----------------------------------------------------------------------------
    vdd_at = (WIDTH - 0.5, low["rail"].center().y)
    gnd_at = (WIDTH - 0.5, high["rail"].center().y)
    label(cell, "TopMetal2", "PAD", *centre)
    label(cell, "Metal3", "VDD", *vdd_at)
    label(cell, "Metal4", "GND", *gnd_at)
    ports = {"PAD": ("TopMetal2", centre), "VDD": ("Metal3", vdd_at), "GND": ("Metal4", gnd_at)}
    return ports, low["rail"], high["rail"]


# ----------------------------------------------------------------------------------------------
# Secondary stage of the control pad: Rs, then a gate-tied MOS device to each rail at CORE
# ----------------------------------------------------------------------------------------------
# The PCell's strips alternate source and drain from a source at its west end. The gates are
# joined by a poly bar on the side away from CORE, contacted under a Metal1 bar that also joins
# the sources; the drains run on in Metal1 to the CORE strip.
def clamp(cell, kind, width, fingers, x, y, core_y):
    layout = cell.layout()
    place(cell, pcell(layout, kind, w=um(width), l=um(MOS_L), ng=str(fingers)), x, y)
    height = width / fingers
    north = core_y < y
    if north:
        bar = (y + height + 0.18, y + height + 0.18 + POLY_BAR)
    else:
        bar = (y - 0.18 - POLY_BAR, y - 0.18)
    middle = (bar[0] + bar[1]) / 2

    # ---- gates: poly bar, a contact over each finger ----------------------------------------
    gates = [x + 0.34 + FINGER_PITCH * k for k in range(fingers)]
    rect(cell, "GatPoly", gates[0] - 0.1, bar[0], gates[-1] + MOS_L + 0.1, bar[1])
    for gate in gates:
        centre = gate + MOS_L / 2
        rect(cell, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    rail = (middle - 0.14, middle + 0.14)
    strips = [x + 0.07 + FINGER_PITCH * i for i in range(fingers + 1)]
    rect(cell, "Metal1", strips[0], rail[0], strips[-1] + 0.16, rail[1])

    # ---- sources to the bar, drains to the CORE strip ---------------------------------------
    for i, strip in enumerate(strips):
        if i % 2 == 0:
            rect(cell, "Metal1", strip, y + height / 2, strip + 0.16, rail[0 if north else 1])
        else:
            rect(cell, "Metal1", strip, y + height / 2, strip + 0.16, core_y)
    return (strips[0], rail[0], strips[-1] + 0.16, rail[1])


def draw_secondary(cell, vdd_comb, gnd_comb):
    layout = cell.layout()

    # ---- Rs, laid east-west ----------------------------------------------------------------
    resistor = pcell(layout, "rppd", w=um(RS_W), l=um(RS_L))
    trans = pya.DTrans(1, False, pya.DVector(RS_AT[0] + RS_L, RS_AT[1]))
    cell.insert(pya.DCellInstArray(resistor.cell_index(), trans))
    west, east = boxes(resistor, 8, 0, trans)

    # ---- PAD: TopMetal1 from the pad's south side down to Metal1 at Rs's west head ------------
    x1, y1, x2, y2 = PAD_TAP
    rect(cell, "TopMetal1", x1, y1, x2, PAD_CENTRE[1] + BAND - PAD_RING)
    via(cell, "Metal1", "TopMetal1", x1, y1, x2, y2)
    rect(cell, "Metal1", x2 - 1.0, west.bottom, west.right, west.top)

    # ---- CORE: Rs's east head along a Metal1 strip between the devices, down to Metal3 --------
    rect(cell, "Metal1", east.left, east.bottom, STRIP_END, east.top)
    via(cell, "Metal1", "Metal3", CORE_PORT[0], east.bottom, CORE_PORT[1], east.top)
    rect(cell, "Metal3", CORE_PORT[0], 0.0, CORE_PORT[1], east.top)
    ground_rail = clamp(cell, "nmos", NMOS_W, NMOS_FINGERS, NMOS_X, NMOS_Y, east.top)
    supply_rail = clamp(cell, "pmos", PMOS_W, PMOS_FINGERS, PMOS_X, PMOS_Y, east.bottom)

    # ---- VDD: the pmos's well, tied at its east end, to the VDD riser ------------------------
    # pSD covers the pmos's poly bar, which would otherwise cross the PCell's pSD edge.
    x, y1, y2 = NTAP
    place(cell, pcell(layout, "ntap1", w="1u", l=um(y2 - y1)), x, y1)
    rect(cell, "NWell", *WELL)
    rect(cell, "pSD", PMOS_X - 0.18, supply_rail[1] - 0.25, PMOS_X + FINGER_PITCH * PMOS_FINGERS + 0.18,
         PMOS_Y + PMOS_W / PMOS_FINGERS + 0.3)
    rect(cell, "Metal1", supply_rail[2] - 0.2, supply_rail[1], x + 0.2, supply_rail[3])
    via(cell, "Metal1", "Metal3", x, VDD_BAND[0], x + 1.0, VDD_BAND[1])
    rect(cell, "Metal3", x, VDD_BAND[0], WIDTH, VDD_BAND[1])
    rect(cell, "Metal3", vdd_comb.left, VDD_BAND[0], WIDTH, vdd_comb.bottom)

    # ---- GND: a substrate tie north of the nmos, to the GND riser -----------------------------
    x1, y1, x2, y2 = PTAP
    place(cell, pcell(layout, "ptap1", w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    rect(cell, "Metal1", x1 + 0.3, ground_rail[1], ground_rail[2], y1 + 0.3)
    via(cell, "Metal1", "Metal4", x1, y1, x2, y2)
    rect(cell, "Metal4", x1, y1, WIDTH, y2)
    rect(cell, "Metal4", gnd_comb.left, y1, WIDTH, gnd_comb.bottom)

    core_at = (sum(CORE_PORT) / 2, 0.5)
    label(cell, "Metal3", "CORE", *core_at)
    gate_bar = draw_pull_down(cell, east.bottom)
    trig_at = draw_gate_feed(cell, gate_bar)
    return {"CORE": ("Metal3", core_at), "TRIG": ("Metal3", trig_at)}


# ----------------------------------------------------------------------------------------------
# Pull-down: CORE to GND, its gate on GATE
# ----------------------------------------------------------------------------------------------
def draw_pull_down(cell, core_y):
    """The device, its sources to GND; returns the y span of its gates' Metal1 bar."""
    layout = cell.layout()
    x, y = PULL_AT
    place(cell, pcell(layout, "nmos", w=um(PULL_W), l=um(MOS_L), ng=str(PULL_FINGERS)), x, y)
    height = PULL_W / PULL_FINGERS
    strips = [x + 0.07 + FINGER_PITCH * i for i in range(PULL_FINGERS + 1)]
    gates = [x + 0.34 + FINGER_PITCH * k for k in range(PULL_FINGERS)]

    # ---- gates: poly bar to the south, contacted under GATE's Metal1 line --------------------
    bar = (y - 0.18 - POLY_BAR, y - 0.18)
    middle = (bar[0] + bar[1]) / 2
    rect(cell, "GatPoly", gates[0] - 0.1, bar[0], gates[-1] + MOS_L + 0.1, bar[1])
    for gate in gates:
        centre = gate + MOS_L / 2
        rect(cell, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    rect(cell, "Metal1", GATE_LINE, middle - 0.14, gates[-1] + MOS_L + 0.1, middle + 0.14)

    # ---- drains up to the CORE strip, sources down through Via1 to the Metal2 bar ------------
    low, high = SOURCE_BAR
    for i, strip in enumerate(strips):
        if i % 2:
            rect(cell, "Metal1", strip, y + height / 2, strip + 0.16, core_y)
        else:
            via(cell, "Metal1", "Metal2", strip, low, strip + 0.16, high)

    # ---- GND: the tie to the west, the bar, and a riser to the GND tie's Metal2 --------------
    x1, y1, x2, y2 = PULL_TIE
    place(cell, pcell(layout, "ptap1", w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    via(cell, "Metal1", "Metal2", x1, low, x2, high)
    west, east = GND_RISER
    rect(cell, "Metal2", x1, low, east, high)
    rect(cell, "Metal2", west, low, east, GND_RUN[1])
    rect(cell, "Metal2", west, GND_RUN[0], PTAP[0] + 1.0, GND_RUN[1])
    return (middle - 0.14, middle + 0.14)


# ----------------------------------------------------------------------------------------------
# The pull-down's gate: Ct from VDD, Rt from TRIG
# ----------------------------------------------------------------------------------------------
def draw_gate_feed(cell, gate_bar):
    """Ct, Rt, GATE's wiring and VDD's run to Ct; returns where TRIG is labelled."""
    layout = cell.layout()

    # ---- Ct: top plate on GATE through a stack at the end of GATE's line ---------------------
    place(cell, pcell(layout, "cmim", w=um(CT_W), l=um(CT_L)), *CT_AT)
    via(cell, "Metal1", "TopMetal1", *GATE_STACK)
    rect(cell, "TopMetal1", *GATE_JOIN)
    label(cell, "Metal1", "GATE", GATE_STACK[2] + 1.0, sum(gate_bar) / 2)

    # ---- VDD: down from the VDD band on Metal3, west along the south edge on Metal5 ----------
    west, east = VDD_DROP
    rect(cell, "Metal3", west, VDD_RUN[1], east, VDD_BAND[1])
    via(cell, "Metal3", "Metal5", west, VDD_RUN[1], east, VDD_RUN[3] + 0.5)
    rect(cell, "Metal5", *VDD_RUN)

    # ---- Rt: segments east-west, heads joined alternately at the east and west ends ----------
    heads = []
    resistor = pcell(layout, "rppd", w=um(RT_W), l=um(RT_L))
    for y in RT_Y:
        trans = pya.DTrans(1, False, pya.DVector(RT_X + RT_L, y))
        cell.insert(pya.DCellInstArray(resistor.cell_index(), trans))
        heads.append(boxes(resistor, 8, 0, trans))
    for k, (upper, lower) in enumerate(zip(heads, heads[1:])):
        side = k % 2              # west, then east
        a, b = upper[side], lower[side]
        rect(cell, "Metal1", a.left, b.bottom, a.right, a.top)
        label(cell, "Metal1", f"r{k + 1}", a.center().x, (a.center().y + b.center().y) / 2)

    # ---- ends: TRIG up to Metal3 and the south edge, GATE down to its line -------------------
    trig = heads[0][1]
    x1, y1, x2, y2 = TRIG_STACK
    via(cell, "Metal1", "Metal3", x1, y1, x2, y2)
    rect(cell, "Metal1", trig.left, trig.bottom, trig.right, y2)
    rect(cell, "Metal3", x1, 0.0, x2, y2)
    gate = heads[-1][1 - len(heads) % 2]
    rect(cell, "Metal1", gate.left, gate_bar[0], gate.right, gate.top)
    trig_at = ((x1 + x2) / 2, 0.5)
    label(cell, "Metal3", "TRIG", *trig_at)
    return trig_at


def draw(name):
    layout = new_layout()
    cell = layout.create_cell(name)
    base = BAND if name == "iguma_pad_in" else 0.0
    ports, vdd_comb, gnd_comb = draw_primary(cell, base)
    if name == "iguma_pad_in":
        ports.update(draw_secondary(cell, vdd_comb, gnd_comb))
        activ = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
        room = pya.Region(pya.DBox(*PULL_ROOM).to_itype(layout.dbu))
        if not (activ.interacting(room) - room).is_empty():
            raise RuntimeError(f"Activ crosses the edge of the pull-down's room {PULL_ROOM}")
    outline(cell, WIDTH, HEIGHT + base)
    return layout, cell, ports


if __name__ == "__main__":
    os.makedirs(FOLDER, exist_ok=True)
    for name in ("iguma_pad", "iguma_pad_in"):
        layout, cell, ports = draw(name)
        path = os.path.join(FOLDER, f"{name}.gds")
        write(layout, cell, path)
        box = cell.dbbox()
        pins = ", ".join(f"{net} {metal} ({x:.2f}, {y:.2f})" for net, (metal, (x, y)) in ports.items())
        print(f"{name}: {box.width():.2f} um x {box.height():.2f} um, written to {path}; {pins}")
