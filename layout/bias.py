# ----------------------------------------------------------------------------------------------
# bias.py: Iguma's bias mirror, enable and cascode gate bias
# ----------------------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (comb_mos, new_layout, pcell, place, place_pins, ptap, rect, strap,  # noqa: E402
                    via, write)

CELL_NAME = "bias_block"

# ---- floorplan, um ---------------------------------------------------------------------------
WIDTH        = 89.0
HEIGHT       = 62.0

# ---- resistor array: rppd 0.5 um x 49 um bars ------------------------------------------------
# Bars 0 and 19 are dummies, and RL sits at the west end. The five Rb bars are spread through
# RB2 so that the two centroids lie within 0.15 bar of each other.
ARRAY_X      = 44.0
ARRAY_Y      = 9.0
BAR_PITCH    = 1.0
BAR_LENGTH   = 49.0
BARS         = ["D", "RL2", "RL1", "R2", "Rb", "R2", "R2", "Rb", "R2", "R2",
                "Rb", "R2", "R2", "R2", "Rb", "R2", "R2", "Rb", "R2", "D"]
HEAD_X       = (0.02, 0.48)
HEAD_LOW     = (-0.43, -0.13)
HEAD_HIGH    = (BAR_LENGTH + 0.13, BAR_LENGTH + 0.43)

X_BUS_Y      = (7.0, 7.5)
GND_BUS_Y    = (5.0, 5.5)
B_BUS_Y      = (59.0, 59.5)

# ---- devices, origin at each Activ's lower left ----------------------------------------------
MSH_AT       = (6.0, 10.0)
MIN_AT       = (9.0, 10.0)
MIP_AT       = (9.0, 14.0)
MIP_TAP_AT   = (9.0, 16.0)
M3_AT        = (14.0, 10.0)
MP1_AT       = (20.0, 14.0)
MP3_AT       = (23.0, 14.0)
PAIR_TAP_AT  = (18.0, 14.0)
PTAP_AT      = (5.0, 6.0)
RC_AT        = (78.0, 57.5)

# ---- mode devices ----------------------------------------------------------------------------
# The BYP inverter and the IREF shunt north of the enable row, Mpc under Rc, Mnc by the east edge.
MODE_PTAP    = (4.6, 19.0, 15.6, 19.6)
MSB_AT       = (5.2, 20.2)
MBN_AT       = (8.2, 20.2)
MBP_AT       = (8.2, 22.6)
MBP_TAP_AT   = (8.2, 24.6)
MPC_AT       = (78.6, 49.8)
MPC_TAP      = (79.0, 47.9, 82.5, 48.7)
MNC_AT       = (86.0, 40.0)
MNC_PTAP     = (86.0, 36.4, 87.6, 37.2)

CC_AT        = (6.0, 27.0)
CX_AT        = (67.0, 28.0)
CF_AT        = (69.0, 50.0)
CC_SIDE      = 30.0
CX_SIDE      = 12.0
CF_SIDE      = 8.0
MIM_RIM      = 0.6          # Metal5 bottom plate beyond the MIM

# ---- routing channels, um --------------------------------------------------------------------
IREF_X       = (1.2, 3.2)
X_WEST_X     = (38.7, 40.9)
X_EAST_X     = (64.0, 65.5)
X_SOUTH_Y    = (6.2, 7.8)
BQ2_X        = (64.2, 66.2)
IREF_M2_Y    = (11.7, 11.95)
VDD_STRAP_Y  = (12.9, 13.4)
BQ2_JOG_Y    = (60.2, 60.6)
X_PLATES_Y   = 44.5         # stack under the joined X plates of Cx and Cf
CF_FOOT_Y    = 53.0
CX_FOOT_Y    = 24.5

GND_RAIL_Y   = (1.0, 3.5)
VDD_RAIL_Y   = (4.5, 6.5)
VDD_RISER_X  = (81.0, 83.5)
BYP_TRUNK_Y  = (23.1, 23.4)      # Metal2, the inverter east to Mpc and Mnc
BYP_EAST_X   = (84.7, 85.0)
BYP_NORTH_X  = (4.3, 4.6)        # Metal2 up the west edge
BYPB_X       = (3.5, 3.8)
BYPB_Y       = (21.75, 22.05)
IREF_HOP_Y   = (21.05, 21.35)
GND_RISER_X  = (87.9, 88.7)      # Metal3 from the east GND pin to Mnc
VCAS_HOP_Y   = (59.7, 60.0)

# ---- pins ------------------------------------------------------------------------------------
PIN          = 2.0
POWER_PIN    = 8.0
POWER_DEPTH  = 4.0
B_PIN_X      = (53.25, 55.25)
VCAS_PIN_X   = (78.0, 80.0)
EN_PIN_X     = (8.13, 10.13)
BYP_PIN_X    = (12.3, 14.3)
BYP_STRAP_X  = (12.95, 13.65)
IREF_WEST_Y  = (4.0, 6.0)
GND_EAST_Y   = (1.0, 1.0 + POWER_PIN)
GND_SOUTH_X  = (30.0, 30.0 + POWER_PIN)
VDD_EAST_Y   = (12.0, 12.0 + POWER_PIN)

# a point on X's Metal3 for the top cell's label
X_PROBE      = ("Metal3", 39.8, 30.0)


# ---- layers that common.py does not name ----------------------------------------------------
EXTBLOCK     = (111, 0)
SALBLOCK     = (28, 0)


# ---- drawing primitives ----------------------------------------------------------------------
def sheet(cell, gds_layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*gds_layer)).insert(pya.DBox(x1, y1, x2, y2))


def gate_contact(cell, gate_x1, gate_x2, poly_end):
    """Poly pad with one contact above a gate's end. Returns the contact's centre."""
    centre = (gate_x1 + gate_x2) / 2
    rect(cell, "GatPoly", min(gate_x1, centre - 0.18), poly_end,
         max(gate_x2, centre + 0.18), poly_end + 0.42)
    rect(cell, "Cont", centre - 0.08, poly_end + 0.13, centre + 0.08, poly_end + 0.29)
    rect(cell, "Metal1", centre - 0.13, poly_end + 0.08, centre + 0.13, poly_end + 0.34)
    return centre, poly_end + 0.21


def via1(cell, x, y):
    """One Via1 with its minimum Metal1 and Metal2 pads, centred on (x, y)."""
    via(cell, "Metal1", "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack(cell, bottom, top, x, y, width=1.2, height=1.2):
    via(cell, bottom, top, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def bar_x(index):
    return ARRAY_X + index * BAR_PITCH


def head(index, high):
    x = bar_x(index)
    y1, y2 = HEAD_HIGH if high else HEAD_LOW
    return x + HEAD_X[0], ARRAY_Y + y1, x + HEAD_X[1], ARRAY_Y + y2


def head_centre(index, high):
    x1, y1, x2, y2 = head(index, high)
    return (x1 + x2) / 2, (y1 + y2) / 2


def mim(cell, layout, x, y, side):
    place(cell, pcell(layout, "cmim", w=f"{side}u", l=f"{side}u"), x, y)


# ---- mode devices ----------------------------------------------------------------------------
def draw_mode(cell, layout):
    """Mbn and Mbp (BYPB), Msb (IREF shunt), Mpc (cascode feed) and Mnc (VCAS to GND), all gated
    by BYP, which enters at the south pin and leaves north up the west edge for the switch."""

    # ---- tie under the mode row --------------------------------------------------------------
    ptap(cell, *MODE_PTAP)

    # ---- Msb: IREF to GND ----------------------------------------------------------------------
    place(cell, pcell(layout, "nmos", w="2u", l="0.13u"), *MSB_AT)
    x, y = MSB_AT
    rect(cell, "Metal1", x + 0.07, MODE_PTAP[1] + 0.3, x + 0.23, y)
    msb_gate = gate_contact(cell, x + 0.34, x + 0.47, y + 2.18)
    rect(cell, "Metal1", msb_gate[0] - 0.13, msb_gate[1], msb_gate[0] + 0.13, BYP_TRUNK_Y[1] + 0.05)
    via1(cell, msb_gate[0], sum(BYP_TRUNK_Y) / 2)
    via1(cell, x + 0.66, sum(IREF_HOP_Y) / 2)
    strap(cell, "Metal2", sum(IREF_X) / 2, IREF_HOP_Y[0], x + 0.81, IREF_HOP_Y[1])
    stack(cell, "Metal2", "Metal3", sum(IREF_X) / 2, sum(IREF_HOP_Y) / 2)

    # ---- Mbn and Mbp: BYPB, sharing one poly line as Min and Mip do --------------------------
    place(cell, pcell(layout, "nmos", w="0.5u", l="0.13u"), *MBN_AT)
    place(cell, pcell(layout, "pmos", w="1u", l="0.13u"), *MBP_AT)
    place(cell, pcell(layout, "ntap1", w="2u", l="1u"), *MBP_TAP_AT)
    rect(cell, "NWell", MBP_AT[0] - 0.31, MBP_AT[1] - 0.31, MBP_TAP_AT[0] + 2.24,
         MBP_TAP_AT[1] + 1.24)
    x, y = MBN_AT
    rect(cell, "Metal1", x + 0.07, MODE_PTAP[1] + 0.3, x + 0.23, y)
    rect(cell, "GatPoly", x + 0.34, y + 0.68, x + 0.47, MBP_AT[1] - 0.18)
    rect(cell, "GatPoly", x - 0.05, y + 0.95, x + 0.47, y + 1.37)
    rect(cell, "Cont", x + 0.04, y + 1.08, x + 0.20, y + 1.24)
    rect(cell, "Metal1", x - 0.9, y + 0.95, x + 0.25, y + 1.37)
    rect(cell, "Metal1", x + 0.58, y + 0.5, x + 0.74, MBP_AT[1])
    rect(cell, "Metal1", MBP_AT[0] + 0.07, MBP_AT[1] + 1.0, MBP_AT[0] + 0.23, MBP_TAP_AT[1] + 0.2)

    # BYP from the poly contact west and up to the trunk
    rect(cell, "Metal1", x - 0.9, y + 0.95, x - 0.6, BYP_TRUNK_Y[1] + 0.05)
    via1(cell, x - 0.75, sum(BYP_TRUNK_Y) / 2)

    # BYPB from the joined drains west to its line up the west edge
    via1(cell, x + 0.66, sum(BYPB_Y) / 2)
    strap(cell, "Metal2", BYPB_X[0], BYPB_Y[0], x + 0.81, BYPB_Y[1])
    strap(cell, "Metal2", BYPB_X[0], BYPB_Y[0], BYPB_X[1], HEIGHT)

    # the tap to VDD, down to Mip's tap strap
    tap_x = MBP_TAP_AT[0] + 1.0
    stack(cell, "Metal1", "Metal4", tap_x, MBP_TAP_AT[1] + 0.5, 1.8, 0.8)
    strap(cell, "Metal4", MIP_TAP_AT[0] + 0.5, MIP_TAP_AT[1] + 0.8, MIP_TAP_AT[0] + 1.5,
          MBP_TAP_AT[1] + 0.9)

    # GND: the mode row's tie to the enable row's tie, west of Msh
    rect(cell, "Metal1", 4.4, PTAP_AT[1] + 0.1, 4.7, MODE_PTAP[1] + 0.4)
    rect(cell, "Metal1", 4.4, MODE_PTAP[1] + 0.1, MODE_PTAP[0] + 0.5, MODE_PTAP[1] + 0.4)
    rect(cell, "Metal1", 4.4, PTAP_AT[1] + 0.1, PTAP_AT[0] + 0.5, PTAP_AT[1] + 0.9)

    # ---- BYP: south pin, trunk east, line north -----------------------------------------------
    strap(cell, "Metal3", BYP_PIN_X[0], 0.0, BYP_PIN_X[1], PIN)
    strap(cell, "Metal3", BYP_STRAP_X[0], PIN, BYP_STRAP_X[1], BYP_TRUNK_Y[1] + 0.45)
    stack(cell, "Metal2", "Metal3", sum(BYP_STRAP_X) / 2, sum(BYP_TRUNK_Y) / 2)
    strap(cell, "Metal2", BYP_NORTH_X[0], BYP_TRUNK_Y[0], BYP_EAST_X[1], BYP_TRUNK_Y[1])
    strap(cell, "Metal2", BYP_NORTH_X[0], BYP_TRUNK_Y[0], BYP_NORTH_X[1], HEIGHT)
    strap(cell, "Metal2", BYP_EAST_X[0], BYP_TRUNK_Y[0], BYP_EAST_X[1], MPC_AT[1] - 0.35)

    # ---- Mpc: VDD to VC, under Rc ------------------------------------------------------------
    mpc_cell, mpc = comb_mos(layout, "bias_mpc", "pmos", 40.0, 8)
    mpc = place_pins(cell, mpc_cell, mpc, *MPC_AT)
    place(cell, pcell(layout, "ntap1", w=f"{MPC_TAP[2] - MPC_TAP[0]:.2f}u",
                      l=f"{MPC_TAP[3] - MPC_TAP[1]:.2f}u"), MPC_TAP[0], MPC_TAP[1])
    rect(cell, "NWell", MPC_AT[0] - 0.31, MPC_TAP[1] - 0.24, MPC_AT[0] + 4.69, MPC_AT[1] + 5.31)
    via(cell, "Metal1", "Metal2", MPC_TAP[0] + 0.2, mpc["S"].bottom, MPC_TAP[2] - 0.2, MPC_TAP[3] - 0.1)
    via(cell, "Metal2", "Metal4", VDD_RISER_X[0] + 0.2, mpc["S"].bottom, VDD_RISER_X[1] - 0.2,
        mpc["S"].top)
    rect(cell, "Metal2", MPC_AT[0], mpc["D"].bottom, mpc["D"].right, mpc["D"].top)
    rect(cell, "Metal2", MPC_AT[0], mpc["D"].bottom, RC_AT[0] + 1.9, RC_AT[1] - 0.13)
    rect(cell, "Metal1", mpc["G"].right - 0.1, mpc["G"].bottom, BYP_EAST_X[1], mpc["G"].top)
    via1(cell, sum(BYP_EAST_X) / 2, mpc["G"].center().y)

    # ---- Mnc: VCAS to GND --------------------------------------------------------------------
    mnc_cell, mnc = comb_mos(layout, "bias_mnc", "nmos", 10.0, 2)
    mnc = place_pins(cell, mnc_cell, mnc, *MNC_AT)
    ptap(cell, *MNC_PTAP)
    rect(cell, "Metal1", MNC_AT[0] + 0.4, MNC_PTAP[1] + 0.2, MNC_AT[0] + 1.0, mnc["S"].top - 0.1)
    via(cell, "Metal1", "Metal2", MNC_AT[0] + 0.4, mnc["S"].bottom, MNC_AT[0] + 1.0,
        mnc["S"].top - 0.1)
    rect(cell, "Metal2", mnc["S"].left, mnc["S"].bottom, GND_RISER_X[1], mnc["S"].top)
    via(cell, "Metal2", "Metal3", GND_RISER_X[0], mnc["S"].bottom, GND_RISER_X[1], mnc["S"].top)
    strap(cell, "Metal3", GND_RISER_X[0], GND_EAST_Y[0] + 1.0, GND_RISER_X[1], mnc["S"].top)
    via(cell, "Metal3", "Metal4", GND_RISER_X[0], GND_EAST_Y[0] + 1.0, GND_RISER_X[1],
        GND_EAST_Y[1] - 1.0)
    rect(cell, "Metal1", BYP_EAST_X[0], mnc["G"].bottom, mnc["G"].left + 0.1, mnc["G"].top)
    via1(cell, sum(BYP_EAST_X) / 2, mnc["G"].center().y)

    # VCAS from the drain north, then west to Rc's north stack
    line = (mnc["D"].center().x - 0.25, mnc["D"].center().x + 0.25)
    rect(cell, "Metal2", line[0], mnc["D"].bottom, line[1], VCAS_HOP_Y[1])
    rect(cell, "Metal2", VCAS_PIN_X[1] - 0.6, VCAS_HOP_Y[0], line[1], VCAS_HOP_Y[1])
    via(cell, "Metal2", "Metal3", VCAS_PIN_X[1] - 0.6, VCAS_HOP_Y[0] - 0.15, VCAS_PIN_X[1],
        VCAS_HOP_Y[1] + 0.15)


# ---- block -----------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell(CELL_NAME)

    # ---- enable inverter and IREF shunt ------------------------------------------------------
    nmos_short = pcell(layout, "nmos", w="0.5u", l="0.13u")
    nmos_shunt = pcell(layout, "nmos", w="2u", l="0.13u")
    pmos_short = pcell(layout, "pmos", w="1u", l="0.13u")
    place(cell, nmos_shunt, *MSH_AT)
    place(cell, nmos_short, *MIN_AT)
    place(cell, pmos_short, *MIP_AT)
    place(cell, pcell(layout, "ntap1", w="2u", l="1u"), *MIP_TAP_AT)
    rect(cell, "NWell", MIP_AT[0] - 0.31, MIP_AT[1] - 0.31, MIP_TAP_AT[0] + 2.24,
         MIP_TAP_AT[1] + 1.24)

    # Msh, the IREF shunt
    x, y = MSH_AT
    rect(cell, "Metal1", x + 0.07, PTAP_AT[1] + 0.5, x + 0.23, y)
    msh_gate = gate_contact(cell, x + 0.34, x + 0.47, y + 2.18)
    via1(cell, x + 0.66, 11.8)

    # Min and Mip share one poly line, contacted between them for EN
    x, y = MIN_AT
    rect(cell, "Metal1", x + 0.07, PTAP_AT[1] + 0.5, x + 0.23, y)
    rect(cell, "GatPoly", x + 0.34, y + 0.68, x + 0.47, MIP_AT[1] - 0.18)
    rect(cell, "GatPoly", x - 0.05, 10.95, x + 0.47, 11.37)
    rect(cell, "Cont", x + 0.04, 11.08, x + 0.20, 11.24)
    rect(cell, "Metal1", x - 0.01, 10.95, x + 0.25, 11.37)
    rect(cell, "Metal1", x + 0.58, y + 0.5, x + 0.74, MIP_AT[1])
    rect(cell, "Metal1", MIP_AT[0] + 0.07, MIP_AT[1] + 1.0, MIP_AT[0] + 0.23, MIP_TAP_AT[1] + 0.2)

    # ENB to the shunt's gate
    strap(cell, "Metal1", msh_gate[0] - 0.13, msh_gate[1] - 0.13, x + 0.74, msh_gate[1] + 0.13)

    # EN down to the south pin
    en_x, en_y = x + 0.12, 11.16
    via1(cell, en_x, en_y)
    strap(cell, "Metal2", en_x - 0.15, 8.3, en_x + 0.15, en_y + 0.1)
    stack(cell, "Metal2", "Metal3", en_x + 0.005, 8.3)
    strap(cell, "Metal3", en_x - 0.35, PIN, en_x + 0.35, 8.65)
    strap(cell, "Metal3", EN_PIN_X[0], 0.0, EN_PIN_X[1], PIN)

    # ---- sense device M3 ---------------------------------------------------------------------
    place(cell, pcell(layout, "nmos", w="1.5u", l="1u"), *M3_AT)
    x, y = M3_AT
    rect(cell, "Metal1", x + 0.07, PTAP_AT[1] + 0.5, x + 0.23, y)
    m3_gate = gate_contact(cell, x + 0.34, x + 1.34, y + 1.68)
    rect(cell, "Metal1", m3_gate[0] - 0.3, m3_gate[1] - 0.13, m3_gate[0] + 0.3, m3_gate[1] + 0.13)
    via1(cell, *m3_gate)
    via1(cell, x + 1.53, y + 0.75)

    # ---- pmos mirror Mp1 / Mp3 ---------------------------------------------------------------
    pmos_mirror = pcell(layout, "pmos", w="4u", l="0.5u")
    place(cell, pmos_mirror, *MP1_AT)
    place(cell, pmos_mirror, *MP3_AT)
    place(cell, pcell(layout, "ntap1", w="1u", l="4u"), *PAIR_TAP_AT)
    rect(cell, "NWell", PAIR_TAP_AT[0] - 0.4, VDD_STRAP_Y[0] - 0.3, MP3_AT[0] + 1.49,
         MP1_AT[1] + 4.31)

    # sources and well tie onto the VDD strap
    for x0 in (MP1_AT[0], MP3_AT[0]):
        rect(cell, "Metal1", x0 + 0.07, VDD_STRAP_Y[0], x0 + 0.23, MP1_AT[1])
    rect(cell, "Metal1", PAIR_TAP_AT[0] + 0.08, VDD_STRAP_Y[0], PAIR_TAP_AT[0] + 0.92,
         PAIR_TAP_AT[1] + 0.2)
    strap(cell, "Metal1", PAIR_TAP_AT[0] + 0.08, VDD_STRAP_Y[0], MP3_AT[0] + 0.23, VDD_STRAP_Y[1])

    # gates joined, Mp1 diode-connected
    gate1 = gate_contact(cell, MP1_AT[0] + 0.34, MP1_AT[0] + 0.84, MP1_AT[1] + 4.18)
    gate3 = gate_contact(cell, MP3_AT[0] + 0.34, MP3_AT[0] + 0.84, MP3_AT[1] + 4.18)
    strap(cell, "Metal1", gate1[0] - 0.13, gate1[1] - 0.13, gate3[0] + 0.13, gate1[1] + 0.13)
    rect(cell, "Metal1", MP1_AT[0] + 0.95, MP1_AT[1] + 4.0, MP1_AT[0] + 1.11, gate1[1] + 0.13)

    # G from M3's drain to the mirror's gates
    via1(cell, *gate1)
    g_x = M3_AT[0] + 1.53
    strap(cell, "Metal2", g_x - 0.15, M3_AT[1] + 0.6, g_x + 0.15, gate1[1] + 0.15)
    strap(cell, "Metal2", g_x - 0.15, gate1[1] - 0.15, gate1[0] + 0.15, gate1[1] + 0.15)

    # Mp3's drain to X
    drain_x, drain_y = MP3_AT[0] + 1.03, MP3_AT[1] + 2.0
    via1(cell, drain_x, drain_y)
    strap(cell, "Metal2", drain_x - 0.15, drain_y - 0.15, sum(X_WEST_X) / 2, drain_y + 0.15)
    stack(cell, "Metal2", "Metal3", sum(X_WEST_X) / 2, drain_y)

    # ---- substrate tie -----------------------------------------------------------------------
    place(cell, pcell(layout, "ptap1", w="21u", l="1u"), *PTAP_AT)
    for x0 in (PTAP_AT[0] + 0.1, PTAP_AT[0] + 19.4):
        rect(cell, "Metal1", x0, GND_RAIL_Y[0] + 0.6, x0 + 1.2, PTAP_AT[1] + 0.5)
        stack(cell, "Metal1", "Metal4", x0 + 0.6, GND_RAIL_Y[0] + 1.2)

    # ---- IREF --------------------------------------------------------------------------------
    strap(cell, "Metal3", IREF_X[0], IREF_WEST_Y[0], IREF_X[1], HEIGHT)
    strap(cell, "Metal3", 0.0, IREF_WEST_Y[0], IREF_X[1], IREF_WEST_Y[1])
    strap(cell, "Metal2", IREF_X[0] + 0.4, IREF_M2_Y[0], m3_gate[0] + 0.15, IREF_M2_Y[1])
    stack(cell, "Metal2", "Metal3", sum(IREF_X) / 2, sum(IREF_M2_Y) / 2)

    # ---- VDD to the wells --------------------------------------------------------------------
    tap_x = MIP_TAP_AT[0] + 1.0
    stack(cell, "Metal1", "Metal4", tap_x, MIP_TAP_AT[1] + 0.5, 1.8, 0.8)
    strap(cell, "Metal4", tap_x - 0.5, VDD_RAIL_Y[0], tap_x + 0.5, MIP_TAP_AT[1] + 0.8)
    pair_x = 20.1
    stack(cell, "Metal1", "Metal4", pair_x, sum(VDD_STRAP_Y) / 2, 1.8, 0.5)
    strap(cell, "Metal4", pair_x - 0.5, VDD_RAIL_Y[0], pair_x + 0.5, VDD_STRAP_Y[1])

    # ---- resistor array ----------------------------------------------------------------------
    unit = pcell(layout, "rppd", w="0.5u", l=f"{BAR_LENGTH:g}u")
    for i in range(len(BARS)):
        place(cell, unit, bar_x(i), ARRAY_Y)

    # The bars sit closer than the implant and block layers' own spacing, so pSD, EXTBlock
    # and SalBlock are drawn as one sheet over the array (SalBlock over the bodies only).
    west, east = bar_x(0), bar_x(len(BARS) - 1) + 0.5
    rect(cell, "pSD", west - 0.18, ARRAY_Y - 0.61, east + 0.18, ARRAY_Y + BAR_LENGTH + 0.61)
    sheet(cell, EXTBLOCK, west - 0.2, ARRAY_Y - 0.61, east + 0.2, ARRAY_Y + BAR_LENGTH + 0.61)
    sheet(cell, SALBLOCK, west - 0.2, ARRAY_Y, east + 0.2, ARRAY_Y + BAR_LENGTH)

    def jumper_m1(a, b, high):
        x1, y1, _, y2 = head(a, high)
        _, _, x2, _ = head(b, high)
        strap(cell, "Metal1", x1, y1, x2, y2)

    def jumper_m2(a, b, high):
        xa, y = head_centre(a, high)
        xb, _ = head_centre(b, high)
        via1(cell, xa, y)
        via1(cell, xb, y)
        strap(cell, "Metal2", xa - 0.15, y - 0.15, xb + 0.15, y + 0.15)

    # RB2 in series, over the Rb bar where one sits between
    chain = [i for i, kind in enumerate(BARS) if kind == "R2"]
    for k, (a, b) in enumerate(zip(chain, chain[1:])):
        high = k % 2 == 0
        if b == a + 1:
            jumper_m1(a, b, high)
        else:
            jumper_m2(a, b, high)

    # RL in series, GND end beside the west dummy
    jumper_m1(1, 2, True)
    jumper_m1(0, 1, False)

    # dummies shorted end to end
    for i in (0, len(BARS) - 1):
        x1, y1, x2, _ = head(i, False)
        _, _, _, y2 = head(i, True)
        rect(cell, "Metal1", x1, y1, x2, y2)

    # X feeds the low heads of Rb, RL1 and RB2's first bar
    x_bars = [i for i, kind in enumerate(BARS) if kind in ("Rb", "RL1")] + chain[:1]
    for i in x_bars:
        x1, _, x2, y2 = head(i, False)
        rect(cell, "Metal1", x1, X_BUS_Y[0], x2, y2)
    strap(cell, "Metal1", head(min(x_bars), False)[0], X_BUS_Y[0],
          head(max(x_bars), False)[2], X_BUS_Y[1])
    for x0 in (bar_x(3), bar_x(11), bar_x(17)):
        stack(cell, "Metal1", "Metal3", x0, sum(X_BUS_Y) / 2, 1.8, 0.5)

    # B on the high heads of Rb
    b_bars = [i for i, kind in enumerate(BARS) if kind == "Rb"]
    for i in b_bars:
        x1, y1, x2, _ = head(i, True)
        rect(cell, "Metal1", x1, y1, x2, B_BUS_Y[1])
    strap(cell, "Metal1", head(b_bars[0], True)[0], B_BUS_Y[0], head(b_bars[-1], True)[2],
          B_BUS_Y[1])
    stack(cell, "Metal1", "Metal3", sum(B_PIN_X) / 2, sum(B_BUS_Y) / 2, 1.8, 0.5)
    strap(cell, "Metal3", B_PIN_X[0], B_BUS_Y[0], B_PIN_X[1], HEIGHT)

    # GND on the dummies' low heads
    for i in (0, len(BARS) - 1):
        x1, _, x2, _ = head(i, False)
        rect(cell, "Metal1", x1, GND_BUS_Y[0], x2, ARRAY_Y + HEAD_LOW[1])
        rect(cell, "Metal1", x1 - 0.3, GND_RAIL_Y[0] + 0.6, x2 + 0.3, GND_BUS_Y[1])
        stack(cell, "Metal1", "Metal4", (x1 + x2) / 2, GND_RAIL_Y[0] + 1.2)
    strap(cell, "Metal1", head(0, False)[0], GND_BUS_Y[0], head(len(BARS) - 1, False)[2],
          GND_BUS_Y[1])

    # BQ2 from the last RB2 bar's high head
    qx, qy = head_centre(chain[-1], True)
    via1(cell, qx, qy)
    strap(cell, "Metal2", qx - 0.15, qy - 0.15, qx + 0.15, BQ2_JOG_Y[1])
    strap(cell, "Metal2", qx - 0.15, BQ2_JOG_Y[0], sum(BQ2_X) / 2 + 0.4, BQ2_JOG_Y[1])
    stack(cell, "Metal2", "Metal3", sum(BQ2_X) / 2, sum(BQ2_JOG_Y) / 2)

    # ---- capacitors --------------------------------------------------------------------------
    mim(cell, layout, *CC_AT, CC_SIDE)
    mim(cell, layout, *CX_AT, CX_SIDE)
    mim(cell, layout, *CF_AT, CF_SIDE)

    # Cc: X on its top plate to the east, IREF on its bottom plate to the west
    cc_y = CC_AT[1] + 14.0
    x_west = sum(X_WEST_X) / 2
    strap(cell, "TopMetal1", CC_AT[0] + CC_SIDE - 1.0, cc_y - 1.0, x_west + 0.8, cc_y + 1.0)
    stack(cell, "Metal3", "TopMetal1", x_west, cc_y, 2.6, 2.6)
    strap(cell, "Metal5", IREF_X[0] + 0.2, cc_y - 0.7, CC_AT[0] - MIM_RIM + 0.2, cc_y + 0.7)
    stack(cell, "Metal3", "Metal5", sum(IREF_X) / 2, cc_y, 2.0, 2.0)

    # Cx and Cf: one TopMetal1 strap joins their X plates to one stack between them
    plate_x = CX_AT[0] + CX_SIDE / 2
    strap(cell, "TopMetal1", plate_x - 1.0, CX_AT[1] + CX_SIDE - 1.0, plate_x + 1.0, CF_AT[1] + 1.0)
    stack(cell, "Metal3", "TopMetal1", plate_x, X_PLATES_Y, 2.6, 2.6)
    strap(cell, "Metal3", X_EAST_X[0], X_PLATES_Y - 0.9, plate_x + 1.1, X_PLATES_Y + 0.9)

    # Cf's bottom plate to BQ2
    strap(cell, "Metal5", sum(BQ2_X) / 2, CF_FOOT_Y - 0.7, CF_AT[0] - MIM_RIM + 0.2,
          CF_FOOT_Y + 0.7)
    stack(cell, "Metal3", "Metal5", sum(BQ2_X) / 2, CF_FOOT_Y, 2.0, 2.0)
    strap(cell, "Metal3", BQ2_X[0], CF_FOOT_Y - 1.0, BQ2_X[1], HEIGHT)

    # Cx's bottom plate to GND
    strap(cell, "Metal5", plate_x - 0.8, CX_FOOT_Y - 0.7, plate_x + 0.8, CX_AT[1] - MIM_RIM + 0.2)
    stack(cell, "Metal3", "Metal5", plate_x, CX_FOOT_Y, 2.0, 2.0)
    strap(cell, "Metal3", plate_x - 0.8, GND_RAIL_Y[0] + 0.4, plate_x + 0.8, CX_FOOT_Y + 0.7)
    stack(cell, "Metal3", "Metal4", plate_x, GND_RAIL_Y[0] + 1.25, 1.6, 1.7)

    # ---- X -----------------------------------------------------------------------------------
    strap(cell, "Metal3", X_WEST_X[0], X_SOUTH_Y[0], X_WEST_X[1], cc_y + 1.2)
    strap(cell, "Metal3", X_WEST_X[0], X_SOUTH_Y[0], X_EAST_X[1], X_SOUTH_Y[1])
    strap(cell, "Metal3", X_EAST_X[0], X_SOUTH_Y[0], X_EAST_X[1], X_PLATES_Y + 0.9)

    # ---- cascode gate bias Rc ----------------------------------------------------------------
    place(cell, pcell(layout, "rppd", w="2u", l="1.2u"), *RC_AT)
    rc_x = RC_AT[0] + 1.0
    stack(cell, "Metal1", "Metal2", rc_x, RC_AT[1] - 0.28, 1.8, 0.3)
    stack(cell, "Metal1", "Metal3", rc_x, RC_AT[1] + 1.48, 1.8, 0.3)
    strap(cell, "Metal3", VCAS_PIN_X[0], RC_AT[1] + 1.2, VCAS_PIN_X[1], HEIGHT)

    # ---- supply rails ------------------------------------------------------------------------
    strap(cell, "Metal4", 4.6, GND_RAIL_Y[0], WIDTH, GND_RAIL_Y[1])
    strap(cell, "Metal4", WIDTH - POWER_DEPTH, GND_EAST_Y[0], WIDTH, GND_EAST_Y[1])
    strap(cell, "Metal4", GND_SOUTH_X[0], 0.0, GND_SOUTH_X[1], GND_RAIL_Y[1])
    strap(cell, "Metal4", tap_x - 0.5, VDD_RAIL_Y[0], VDD_RISER_X[1], VDD_RAIL_Y[1])
    strap(cell, "Metal4", VDD_RISER_X[0], VDD_RAIL_Y[0], VDD_RISER_X[1], MPC_TAP[3] + 0.1)
    strap(cell, "Metal4", VDD_RISER_X[0], VDD_EAST_Y[0], WIDTH, VDD_EAST_Y[1])

    draw_mode(cell, layout)

    # ---- access rectangles -------------------------------------------------------------------
    box = pya.DBox
    pins = {
        "IREF": [("Metal3", box(IREF_X[0], HEIGHT - PIN, IREF_X[1], HEIGHT)),
                 ("Metal3", box(0.0, IREF_WEST_Y[0], PIN, IREF_WEST_Y[1]))],
        "EN":   [("Metal3", box(EN_PIN_X[0], 0.0, EN_PIN_X[1], PIN))],
        "BYP":  [("Metal3", box(BYP_PIN_X[0], 0.0, BYP_PIN_X[1], PIN)),
                 ("Metal2", box(BYP_NORTH_X[0], HEIGHT - 1.0, BYP_NORTH_X[1], HEIGHT))],
        "BYPB": [("Metal2", box(BYPB_X[0], HEIGHT - 1.0, BYPB_X[1], HEIGHT))],
        "B":    [("Metal3", box(B_PIN_X[0], HEIGHT - PIN, B_PIN_X[1], HEIGHT))],
        "BQ2":  [("Metal3", box(BQ2_X[0], HEIGHT - PIN, BQ2_X[1], HEIGHT))],
        "VCAS": [("Metal3", box(VCAS_PIN_X[0], HEIGHT - PIN, VCAS_PIN_X[1], HEIGHT))],
        "VDD":  [("Metal4", box(WIDTH - POWER_DEPTH, VDD_EAST_Y[0], WIDTH, VDD_EAST_Y[1]))],
        "GND":  [("Metal4", box(WIDTH - POWER_DEPTH, GND_EAST_Y[0], WIDTH, GND_EAST_Y[1])),
                 ("Metal4", box(GND_SOUTH_X[0], 0.0, GND_SOUTH_X[1], GND_RAIL_Y[1]))],
    }
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    write(layout, cell, os.path.join(os.getcwd(), CELL_NAME + ".gds"))
