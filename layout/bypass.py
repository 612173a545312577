# ----------------------------------------------------------------------------------------------
# bypass.py: Iguma's bypass path, one block on the DC block
# ----------------------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (comb_mos, layer, new_layout, pcell, place, place_pins, ptap, rect,  # noqa: E402
                    via)

CELL_NAME = "bypass_block"

# The block stands on the DC block's north edge, origin on that edge. Cb sits on IN's tab and Co
# above it, the switch devices west of Cb, and the bars of the three gates and of A in a group
# west of the devices. Rm and Rn stand apart with their near heads on the M and N buses and run
# north beside the stage. Co's top plate is T1, and the core runs T1 from the landing on Co to
# the stage on TopMetal2.

# ---- devices ---------------------------------------------------------------------------------
CB_SIDE      = 24.0
CO_SIDE      = 30.0
SERIES_S1    = (20.0, 4)     # w um, fingers
SERIES_S2    = (40.0, 8)
SHUNT        = (40.0, 8)
CLAMP        = (5.0, 1)      # Ka and Kn
BAR_W        = 0.5           # rppd units, 25 kohm
BAR_L        = 49.0
HEAD_LOW     = (-0.43, -0.13)
HEAD_HIGH    = (BAR_L + 0.13, BAR_L + 0.43)
HEAD_X       = (0.02, 0.48)

# ---- floorplan, um -----------------------------------------------------------------------------
# Sh, S1 and S2 share one Metal2 bus for M: Sh and S1 (turned over) below it, S2 above. Ka under
# S1 shares the A bus, Kn over S2 (turned over) the N bus. S1 and Ka drain A from their inner
# strips, which carry the least junction capacitance.
CB_AT        = (27.4, 3.4)           # MIM's lower left
CO_AT        = (21.4, 33.85)
SH_AT        = (14.52, 15.2)         # Activ's lower left
S1_AT        = (20.5, 19.5)          # turned over: Activ's upper left
S2_AT        = (20.5, 22.5)
KA_AT        = (20.5, 7.9)
KN_AT        = (19.3, 34.1)          # turned over
M_BUS        = (14.52, 20.5, 24.88, 21.5)

# bar: west edge and the south end of its body; a near head is the body's south end
BARS = {
    "Rg1": (8.8,  13.03),
    "Rg2": (10.3, 13.03),
    "Rgs": (11.8, 13.03),
    "Ra":  (13.3, 13.03),
    "Rm":  (15.5, 21.5),
    "Rn":  (17.5, 28.2),
}

# ---- nets, um ----------------------------------------------------------------------------------
IN_TAB       = (40.0, -1.2, 44.0, 1.8)     # Metal5 on the DC block's plate
IN_STACK     = (40.5, -0.2, 43.5, 1.8)     # Metal5 to TopMetal1, 1.85 um from B's TopMetal1
A_RUN_Y      = (13.2, 13.6)                # Metal2 from S1's bus to Cb's plate
A_STACK      = (26.8, 13.1, 27.5, 13.8)
A_LINK_Y     = (12.6, 12.9)                # Metal1 from Ra's head
A_LINK_END   = 20.15                       # short of Ka, whose source Metal1 is full height
N_LINK_Y     = (27.8, 28.3)                # Metal2 from Rn's head to Kn and S2
N_STACK      = (21.6, 27.8, 23.8, 34.05)
G1_RISE_X    = (19.12, 19.37)              # Metal1 up the gap between Sh and S1
G1_RUN_Y     = (22.9, 23.2)
G2_VIA       = (20.0, 21.94)
T1_LANDING   = (38.0, 56.9, 40.0, 62.9)    # TopVia2 on Co's top plate

# ---- ground, trigger and the GND shield --------------------------------------------------------
# A grounded Metal5 and TopMetal1 strip between the plates keeps Cb (A and IN) from seeing Co
# (N and T1): without it the extraction gave 0.7 fF from T1 to IN and 0.4 fF from N to A, a path
# from tank 1 straight back to the input around the T switch. It stands nearer Co than Cb, whose
# side takes no retuning, and its TopMetal1 goes on north along Co's east edge, between T1 and
# the core's B rise.
SOUTH_TIE    = (6.4, 3.0, 26.0, 4.0)
NORTH_TIE    = (19.0, 36.6, 20.6, 37.4)
SH_DROP_X    = (17.6, 18.2)                # Metal2 from Sh's source bus to the south tie
GND_TRUNK_X  = (6.4, 7.0)                  # Metal2 from the south tie to the collector
GND_LINE_X   = (19.3, 19.9)                # Metal1 from the north tie up to the stage's ring
COLLECTOR_Y  = (62.9, 63.3)                # Metal1 joining the trunk, the line and Ra's far head
TRIG_TRUNK_X = (7.6, 8.0)                  # Metal3 from the port to both clamps
TRIG_PORT_Y  = (6.9, 7.8)
SHIELD_X     = (25.0, 25.25)               # Metal5 along Cb's west edge, down to the south tie
SHIELD_Y     = (29.65, 32.2)               # Metal5 between the plates
SHIELD_TM1_Y = (31.05, 32.69)
SHIELD_EAST  = 52.6
SHIELD_SIDE  = (52.6, 54.24)               # TopMetal1 along Co's east edge
SHIELD_FOOT  = (24.6, 3.0, 25.6, 4.0)
BYP_LEAD_X   = (9.65, 9.95)                # Metal2 north from Rg1's and Rg2's far heads
BYPB_LEAD_X  = (11.9, 12.2)                # Metal2 north from Rgs's far head

OUTLINE      = (189, 4)


# ---- drawing primitives ----------------------------------------------------------------------
def stack(cell, bottom, top, x1, y1, x2, y2):
    """A via stack with every metal from bottom to top drawn over the whole box."""
    via(cell, bottom, top, x1, y1, x2, y2)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for name in names[names.index(bottom):names.index(top) + 1]:
        rect(cell, name, x1, y1, x2, y2)


def via1(cell, x, y):
    via(cell, "Metal1", "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def bar(cell, x, y):
    """An rppd unit with its body's lower left at (x, y); returns its (near, far) head centres."""
    place(cell, pcell(cell.layout(), "rppd", w=f"{BAR_W:g}u", l=f"{BAR_L:g}u"), x, y)
    centre = x + sum(HEAD_X) / 2
    return (centre, y + sum(HEAD_LOW) / 2), (centre, y + sum(HEAD_HIGH) / 2)


def mim(cell, side, x, y):
    """A cap_cmim with its MIM layer's lower left at (x, y); returns the plate's and top's boxes."""
    device = pcell(cell.layout(), "cmim", w=f"{side:g}u", l=f"{side:g}u")
    place(cell, device, x, y)
    shift = pya.DVector(x, y)
    return (device.dbbox_per_layer(layer(cell.layout(), "Metal5")).moved(shift),
            device.dbbox_per_layer(layer(cell.layout(), "TopMetal1")).moved(shift))


# ----------------------------------------------------------------------------------------------
# bypass_block
# ----------------------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    box = pya.DBox
    pins = {}

    # ------------------------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------------------------
    _, cb_top = mim(cell, CB_SIDE, *CB_AT)
    co_plate, _ = mim(cell, CO_SIDE, *CO_AT)

    # IN: a tab off the DC block's bottom plate, up to a tongue of Cb's top plate
    rect(cell, "Metal5", *IN_TAB)
    stack(cell, "Metal5", "TopMetal1", *IN_STACK)
    rect(cell, "TopMetal1", IN_STACK[0], IN_STACK[1], IN_STACK[2], cb_top.bottom + 0.6)

    # T1: the landing for the core's TopMetal2 run
    via(cell, "TopMetal1", "TopMetal2", *T1_LANDING)
    rect(cell, "TopMetal2", *T1_LANDING)
    pins["T1"] = box(*T1_LANDING)

    # ------------------------------------------------------------------------------------------
    # Switch and clamps
    # ------------------------------------------------------------------------------------------
    s1_cell, s1 = comb_mos(layout, "bypass_s1", "nmos", *SERIES_S1)
    s2_cell, s2 = comb_mos(layout, "bypass_s2", "nmos", *SERIES_S2)
    sh_cell, sh = comb_mos(layout, "bypass_sh", "nmos", *SHUNT)
    k_cell, k = comb_mos(layout, "bypass_k", "nmos", *CLAMP)
    s1 = place_pins(cell, s1_cell, s1, *S1_AT, mirror=True)
    s2 = place_pins(cell, s2_cell, s2, *S2_AT)
    sh = place_pins(cell, sh_cell, sh, *SH_AT)
    ka = place_pins(cell, k_cell, k, *KA_AT)
    kn = place_pins(cell, k_cell, k, *KN_AT, mirror=True)
    rect(cell, "Metal2", *M_BUS)

    heads = {name: bar(cell, *at) for name, at in BARS.items()}

    # ---- A: S1's and Ka's drains east to Cb's plate, Ra's head west ---------------------------
    rect(cell, "Metal2", s1["D"].right - 0.1, A_RUN_Y[0], A_STACK[2], A_RUN_Y[1])
    stack(cell, "Metal2", "Metal5", *A_STACK)
    rect(cell, "Metal1", BARS["Ra"][0] + HEAD_X[0], A_LINK_Y[0], A_LINK_END, A_LINK_Y[1])
    via1(cell, A_LINK_END - 0.15, sum(A_LINK_Y) / 2)
    rect(cell, "Metal2", A_LINK_END - 0.3, A_LINK_Y[0], s1["D"].left + 0.1, s1["D"].top)

    # ---- M: Rm's head under the shared bus -----------------------------------------------------
    near, _ = heads["Rm"]
    via1(cell, *near)

    # ---- N: Rn's head to Kn's and S2's drains, S2's bus up into Co's plate ----------------------
    near, _ = heads["Rn"]
    via1(cell, *near)
    rect(cell, "Metal2", near[0] - 0.15, N_LINK_Y[0], s2["D"].left + 0.1, N_LINK_Y[1])
    stack(cell, "Metal2", "Metal5", *N_STACK)

    # ---- G1: S1's strap west, up the gap and west to Rg1 ---------------------------------------
    near, _ = heads["Rg1"]
    rect(cell, "Metal1", G1_RISE_X[0], s1["G"].bottom, s1["G"].left + 0.1, s1["G"].top)
    rect(cell, "Metal1", G1_RISE_X[0], s1["G"].bottom, G1_RISE_X[1], G1_RUN_Y[1])
    rect(cell, "Metal1", near[0] - 0.15, G1_RUN_Y[0], G1_RISE_X[1], G1_RUN_Y[1])
    via1(cell, *near)
    rect(cell, "Metal2", near[0] - 0.15, near[1] - 0.15, near[0] + 0.15, G1_RUN_Y[1])
    via1(cell, near[0], sum(G1_RUN_Y) / 2)

    # ---- G2: S2's strap west to a via, Metal2 west to Rg2 --------------------------------------
    near, _ = heads["Rg2"]
    rect(cell, "Metal1", G2_VIA[0] - 0.15, s2["G"].bottom, s2["G"].left + 0.1, s2["G"].top)
    via1(cell, *G2_VIA)
    rect(cell, "Metal2", near[0] - 0.15, G2_VIA[1] - 0.15, G2_VIA[0] + 0.15, G2_VIA[1] + 0.15)
    via1(cell, *near)
    rect(cell, "Metal2", near[0] - 0.15, near[1] - 0.15, near[0] + 0.15, G2_VIA[1] + 0.15)

    # ---- GS: Sh's strap west to Rgs ------------------------------------------------------------
    near, _ = heads["Rgs"]
    gs = sh["G"].center().y
    rect(cell, "Metal1", near[0] - 0.15, sh["G"].bottom, sh["G"].left + 0.1, sh["G"].top)
    via1(cell, *near)
    rect(cell, "Metal2", near[0] - 0.15, near[1] - 0.15, near[0] + 0.15, gs + 0.15)
    via1(cell, near[0], gs)

    # ------------------------------------------------------------------------------------------
    # Ground
    # ------------------------------------------------------------------------------------------
    # ---- south tie: Sh's and Ka's sources, the trunk and the shield ----------------------------
    ptap(cell, *SOUTH_TIE)
    tie_y = sum(SOUTH_TIE[1::2]) / 2
    rect(cell, "Metal2", SH_DROP_X[0], tie_y - 0.15, SH_DROP_X[1], sh["S"].top)
    via1(cell, sum(SH_DROP_X) / 2, tie_y)
    rect(cell, "Metal2", ka["S"].left, tie_y - 0.15, ka["S"].right, ka["S"].top)
    via1(cell, ka["S"].center().x, tie_y)

    # ---- north tie: Kn's source and the line north -----------------------------------------------
    ptap(cell, *NORTH_TIE)
    north_y = sum(NORTH_TIE[1::2]) / 2
    rect(cell, "Metal2", kn["S"].left, kn["S"].bottom, kn["S"].right, north_y + 0.15)
    via1(cell, kn["S"].center().x, north_y)

    # ---- shield: Metal5 foot on the south tie, up Cb's west edge and east between the plates ---
    stack(cell, "Metal1", "Metal5", *SHIELD_FOOT)
    rect(cell, "Metal5", SHIELD_X[0], SHIELD_FOOT[1], SHIELD_X[1], SHIELD_Y[1])
    rect(cell, "Metal5", SHIELD_X[0], SHIELD_Y[0], SHIELD_EAST, SHIELD_Y[1])
    via(cell, "Metal5", "TopMetal1", SHIELD_X[0], SHIELD_TM1_Y[0], SHIELD_EAST, SHIELD_TM1_Y[1])
    rect(cell, "TopMetal1", SHIELD_X[0], SHIELD_TM1_Y[0], SHIELD_EAST, SHIELD_TM1_Y[1])
    rect(cell, "TopMetal1", SHIELD_SIDE[0], SHIELD_TM1_Y[0], SHIELD_SIDE[1], co_plate.top)

    # ---- far heads: Ra, Rm and Rn onto the line, the trunk from the south tie -------------------
    _, far = heads["Ra"]
    rect(cell, "Metal1", far[0] - 0.23, far[1] - 0.15, far[0] + 0.23, COLLECTOR_Y[1])
    rect(cell, "Metal1", GND_TRUNK_X[0], COLLECTOR_Y[0], GND_LINE_X[1], COLLECTOR_Y[1])
    rect(cell, "Metal2", GND_TRUNK_X[0], tie_y - 0.15, GND_TRUNK_X[1], COLLECTOR_Y[1])
    via1(cell, sum(GND_TRUNK_X) / 2, tie_y)
    via1(cell, sum(GND_TRUNK_X) / 2, sum(COLLECTOR_Y) / 2)
    for name in ("Rm", "Rn"):
        _, far = heads[name]
        rect(cell, "Metal1", far[0] - 0.23, far[1] - 0.15, GND_LINE_X[1], far[1] + 0.15)
    top = heads["Rn"][1][1] + 0.15
    rect(cell, "Metal1", GND_LINE_X[0], NORTH_TIE[1], GND_LINE_X[1], top)
    pins["GND"] = box(GND_LINE_X[0], top - 1.0, GND_LINE_X[1], top)

    # ------------------------------------------------------------------------------------------
    # Trigger: the west-edge port to Ka's and Kn's straps
    # ------------------------------------------------------------------------------------------
    x1, x2 = TRIG_TRUNK_X
    for strap in (ka["G"], kn["G"]):
        y = strap.center().y
        rect(cell, "Metal1", x1 - 0.1, strap.bottom, strap.right, strap.top)
        stack(cell, "Metal1", "Metal3", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    rect(cell, "Metal3", x1, TRIG_PORT_Y[0], x2, kn["G"].center().y + 0.3)
    rect(cell, "Metal3", 0.0, TRIG_PORT_Y[0], x2, TRIG_PORT_Y[1])
    pins["TRIG"] = box(0.0, TRIG_PORT_Y[0], 1.0, TRIG_PORT_Y[1])

    # ------------------------------------------------------------------------------------------
    # Mode: BYP to Rg1's and Rg2's far heads, BYPB to Rgs's
    # ------------------------------------------------------------------------------------------
    _, far1 = heads["Rg1"]
    rect(cell, "Metal1", BARS["Rg1"][0] + HEAD_X[0], far1[1] - 0.15,
         BARS["Rg2"][0] + HEAD_X[1], far1[1] + 0.15)
    via1(cell, sum(BYP_LEAD_X) / 2, far1[1])
    lead_top = COLLECTOR_Y[1] + 1.0
    rect(cell, "Metal2", BYP_LEAD_X[0], far1[1] - 0.15, BYP_LEAD_X[1], lead_top)
    pins["BYP"] = box(BYP_LEAD_X[0], lead_top - 0.5, BYP_LEAD_X[1], lead_top)

    _, far = heads["Rgs"]
    via1(cell, *far)
    rect(cell, "Metal2", BYPB_LEAD_X[0], far[1] - 0.15, BYPB_LEAD_X[1], lead_top)
    pins["BYPB"] = box(BYPB_LEAD_X[0], lead_top - 0.5, BYPB_LEAD_X[1], lead_top)

    cell.shapes(layout.layer(*OUTLINE)).insert(cell.dbbox())
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(os.getcwd(), f"{CELL_NAME}.gds"), options)
