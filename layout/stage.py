# ----------------------------------------------------------------------------------------------
# stage.py: Iguma's gain stage, the Q1 row under the M1 cascode
# ----------------------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import pcell, place, ptap, rect, via  # noqa: E402

CELL_NAME = "stage_block"

# points on the metal of inner nets, for the top cell's labels
PROBES = {
    "QC":   ("Metal2", 53.86, 34.25),
    "B":    ("Metal2", 30.0,  14.7),
    "VCAS": ("Metal4", 2.25,  20.0),
}

# ---- floorplan, um ---------------------------------------------------------------------------
# The npn units are turned by 90 degrees so that the row takes 7.11 um a unit (abutted pSD):
# emitter stripes vertical, collectors to the west of each unit, bases to the east.
WIDTH        = 103.5
HEIGHT       = 52.2
UNIT_PITCH   = 7.11
ROW_X        = 11.2     # west dummy's origin
ROW_Y        = 19.4
UNITS        = 13       # eleven Q1 units between two dummies
REPLICA_Y    = 7.5
REPLICA_PAD  = (1.6, 3.9)
CLAMP_X      = 38.0     # base clamp, west of the B strap and outside the ring
CLAMP_NX     = 1        # the clamp's leads are drawn for Nx=1 only
MOS_Y        = 37.6     # M1's Activ, bottom edge
RG_Y         = 44.0
RG_X         = 11.0
RG_LENGTH    = 0.5      # Rg's body, the kit's shortest (Rppd.e)

RING_WEST    = 5.0
RING_EAST    = 100.35
RING_SOUTH   = 11.3
RING_NORTH   = 30.6
RING_WIDTH   = 2.0

# ---- unit geometry after the turn (npn13G2 Nx=5, R90) -----------------------------------------
COLLECTOR_X  = (-2.02, -1.02)   # leads out of the PCell's bar at -1.46..-1.02
BASE_X       = (1.02, 2.02)     # leads out of the PCell's bar at 1.02..1.26
EMITTER_X    = (-0.77, 0.785)   # the PCell's Metal2 strap
BAR_Y        = (-0.975, 8.375)
STRAP_Y      = (-0.925, 8.325)
LEAD_OVERLAP = 0.3

# ---- nets, um --------------------------------------------------------------------------------
B_BUS_Y      = (13.7, 15.7)
EMIT_Y       = (ROW_Y + STRAP_Y[0], ROW_Y + STRAP_Y[1])
QC_BUS_Y     = (33.0, 35.5)
T1_BUS_Y     = (MOS_Y + 4.6, MOS_Y + 6.6)
T1_PIN_Y     = (T1_BUS_Y[0], T1_BUS_Y[0] + 9.0)
VCAS_X       = (1.0, 3.5)
VCAS_PAD_Y   = (RG_Y + 0.9, RG_Y + 3.4)
B_WEST_X     = (4.0, 6.5)
B_SOUTH_X    = (44.0, 46.5)
GND_SOUTH_X  = (62.0, 71.0)
PIN_DEPTH    = 2.5

# ---- M1, sg13_lv_nmos w=256u l=0.25u ng=64 ----------------------------------------------------
MOS_FINGERS  = 64
MOS_PITCH    = 0.63
MOS_WIDTH    = 40.62
MOS_HEIGHT   = 4.0
STRIP_HALF   = 0.13     # source/drain Metal1 widened from 0.16 um to take Via1
VIA1         = 0.19
VIA1_PITCH   = 0.41
VIA1_ENDCAP  = 0.05

def unit_x(k):
    return ROW_X + k * UNIT_PITCH


def via1_column(cell, x, y1, y2):
    """A single column of Via1 centred on x between y1 and y2."""
    count = int((y2 - y1 - 2 * VIA1_ENDCAP - VIA1) // VIA1_PITCH) + 1
    span = (count - 1) * VIA1_PITCH + VIA1
    y = y1 + (y2 - y1 - span) / 2
    for _ in range(count):
        rect(cell, "Via1", x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1)
        y += VIA1_PITCH


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    unit = pcell(layout, "npn13G2", Nx=5)
    replica = pcell(layout, "npn13G2", Nx=1)
    clamp = pcell(layout, "npn13G2", Nx=CLAMP_NX)
    mos = pcell(layout, "nmos", w="256u", l="0.25u", ng=MOS_FINGERS)
    gate_resistor = pcell(layout, "rppd", w="20u", l=f"{RG_LENGTH:g}u")
    pins = {}

    # outline
    # prBoundary.boundary (189/4) holds the cell's extent. The kit's DRC does not read it, and
    # the density deck reads only 189/0, so blocks placed side by side do not disturb it.
    outline = layout.layer(189, 4)
    cell.shapes(outline).insert(pya.DBox(0, 0, WIDTH, HEIGHT))

    # ------------------------------------------------------------------------------------------
    # Q1 row and dummies
    # ------------------------------------------------------------------------------------------
    for k in range(UNITS):
        x = unit_x(k)
        place(cell, unit, x, ROW_Y, rotation=90)
        dummy = k in (0, UNITS - 1)

        if dummy:
            # collector and emitter to the north ring, base to the south ring
            north = RING_NORTH + RING_WIDTH / 2
            rect(cell, "Metal1", x + COLLECTOR_X[0], ROW_Y + STRAP_Y[1] - LEAD_OVERLAP,
                 x + COLLECTOR_X[1], north)
            rect(cell, "Metal2", x + EMITTER_X[0], ROW_Y + STRAP_Y[1], x + EMITTER_X[1],
                 RING_NORTH + 1.6)
            via(cell, "Metal1", "Metal2", x + EMITTER_X[0], RING_NORTH + 0.4, x + EMITTER_X[1],
                RING_NORTH + 1.6)
            rect(cell, "Metal1", x + BASE_X[0], RING_SOUTH + RING_WIDTH / 2,
                 x + BASE_X[1], ROW_Y + BAR_Y[0] + LEAD_OVERLAP)
            continue

        # base down to the B bus
        rect(cell, "Metal1", x + BASE_X[0], B_BUS_Y[0] + 0.1, x + BASE_X[1],
             ROW_Y + BAR_Y[0] + LEAD_OVERLAP)
        via(cell, "Metal1", "Metal2", x + BASE_X[0], B_BUS_Y[0] + 0.1, x + BASE_X[1],
            B_BUS_Y[1] - 0.1)

        # collector up to the QC bus
        rect(cell, "Metal1", x + COLLECTOR_X[0], ROW_Y + STRAP_Y[1] - LEAD_OVERLAP,
             x + COLLECTOR_X[1], ROW_Y + 10.2)
        via(cell, "Metal1", "Metal2", x + COLLECTOR_X[0], ROW_Y + 9.0,
            x + COLLECTOR_X[1], ROW_Y + 10.2)
        rect(cell, "Metal2", x + COLLECTOR_X[0], ROW_Y + 9.0, x + COLLECTOR_X[1], QC_BUS_Y[1])

    first, last = unit_x(1), unit_x(UNITS - 2)

    # ------------------------------------------------------------------------------------------
    # EMIT bus
    # ------------------------------------------------------------------------------------------
    # Metal3 and Metal4 sheets over the row take each emitter strap through Via2, and Metal3
    # runs on to the west edge as the pin. No Metal2 joins the straps, to keep the bus off the
    # base and collector bars.
    emit_x2 = last + EMITTER_X[1]
    for k in range(1, UNITS - 1):
        x = unit_x(k)
        via(cell, "Metal2", "Metal3", x + EMITTER_X[0], EMIT_Y[0], x + EMITTER_X[1], EMIT_Y[1])
    rect(cell, "Metal3", 0, EMIT_Y[0], emit_x2, EMIT_Y[1])
    via(cell, "Metal3", "Metal4", RING_WEST, EMIT_Y[0], emit_x2, EMIT_Y[1])
    pins["EMIT"] = [("Metal3", pya.DBox(0, EMIT_Y[0], PIN_DEPTH, EMIT_Y[1]))]

    # ------------------------------------------------------------------------------------------
    # B bus
    # ------------------------------------------------------------------------------------------
    rect(cell, "Metal2", B_WEST_X[0], B_BUS_Y[0], last + BASE_X[1], B_BUS_Y[1])
    via(cell, "Metal2", "Metal3", B_WEST_X[0], B_BUS_Y[0], B_WEST_X[1], B_BUS_Y[1])
    rect(cell, "Metal3", 0, B_BUS_Y[0], B_WEST_X[1], B_BUS_Y[1])
    via(cell, "Metal2", "Metal3", B_SOUTH_X[0], B_BUS_Y[0], B_SOUTH_X[1], B_BUS_Y[1])
    rect(cell, "Metal3", B_SOUTH_X[0], 0, B_SOUTH_X[1], B_BUS_Y[1])
    pins["B"] = [("Metal3", pya.DBox(0, B_BUS_Y[0], PIN_DEPTH, B_BUS_Y[1])),
                 ("Metal3", pya.DBox(B_SOUTH_X[0], 0, B_SOUTH_X[1], PIN_DEPTH))]

    # ------------------------------------------------------------------------------------------
    # QC bus
    # ------------------------------------------------------------------------------------------
    rect(cell, "Metal2", first + COLLECTOR_X[0], QC_BUS_Y[0], last + COLLECTOR_X[1], QC_BUS_Y[1])

    # ------------------------------------------------------------------------------------------
    # Q2 replica below the centre unit
    # ------------------------------------------------------------------------------------------
    centre = unit_x(UNITS // 2)
    place(cell, replica, centre, REPLICA_Y, rotation=90)

    # collector to IREF, base to BQ2
    iref_x = (centre - 3.2, centre - 1.01)
    bq2_x = (centre + 1.02, centre + 3.2)
    pad_y1, pad_y2 = REPLICA_PAD
    rect(cell, "Metal1", centre - 1.25, pad_y1, centre - 1.01, REPLICA_Y - 0.925)
    rect(cell, "Metal1", centre + 1.02, pad_y1, centre + 1.26, REPLICA_Y - 0.975)
    for x1, x2 in (iref_x, bq2_x):
        rect(cell, "Metal1", x1, pad_y1, x2, pad_y2)
        via(cell, "Metal1", "Metal3", x1, pad_y1, x2, pad_y2)
        rect(cell, "Metal3", x1, 0, x2, pad_y2)
    pins["IREF"] = [("Metal3", pya.DBox(iref_x[0], 0, iref_x[1], PIN_DEPTH))]
    pins["BQ2"] = [("Metal3", pya.DBox(bq2_x[0], 0, bq2_x[1], PIN_DEPTH))]

    # emitter up to the south ring
    ring_y1, ring_y2 = RING_SOUTH + 0.3, RING_SOUTH + RING_WIDTH - 0.3
    rect(cell, "Metal2", centre + EMITTER_X[0], REPLICA_Y + 0.925, centre + EMITTER_X[1], ring_y2)
    via(cell, "Metal1", "Metal2", centre + EMITTER_X[0], ring_y1, centre + EMITTER_X[1], ring_y2)

    # ------------------------------------------------------------------------------------------
    # Base clamp west of the B strap
    # ------------------------------------------------------------------------------------------
    # Turned as the replica is. The south ring's ptap, about 4 um north, is its substrate tie.
    place(cell, clamp, CLAMP_X, REPLICA_Y, rotation=90)

    # collector and base bars joined north of the device, up to the EMIT sheet on Metal3
    anode_y = (REPLICA_Y + 1.6, REPLICA_Y + 3.0)
    rect(cell, "Metal1", CLAMP_X - 1.25, REPLICA_Y + 0.6, CLAMP_X - 1.01, anode_y[0])
    rect(cell, "Metal1", CLAMP_X + 1.02, REPLICA_Y + 0.6, CLAMP_X + 1.26, anode_y[0])
    rect(cell, "Metal1", CLAMP_X - 1.25, anode_y[0], CLAMP_X + 1.26, anode_y[1])
    via(cell, "Metal1", "Metal3", CLAMP_X - 1.25, anode_y[0], CLAMP_X + 1.26, anode_y[1])
    rect(cell, "Metal3", CLAMP_X - 1.0, anode_y[0], CLAMP_X + 1.0, EMIT_Y[0] + 1.0)

    # emitter strap east on Metal2 into the B strap
    cathode_y = (REPLICA_Y - 0.925, REPLICA_Y + 0.925)
    rect(cell, "Metal2", CLAMP_X + EMITTER_X[0], cathode_y[0], B_SOUTH_X[1], cathode_y[1])
    via(cell, "Metal2", "Metal3", B_SOUTH_X[0], cathode_y[0], B_SOUTH_X[1], cathode_y[1])

    # ------------------------------------------------------------------------------------------
    # Substrate ring and GND
    # ------------------------------------------------------------------------------------------
    ring_top = RING_NORTH + RING_WIDTH
    ptap(cell, RING_WEST, RING_SOUTH, RING_EAST + RING_WIDTH, RING_SOUTH + RING_WIDTH)
    ptap(cell, RING_WEST, RING_NORTH, RING_EAST + RING_WIDTH, ring_top)
    ptap(cell, RING_WEST, RING_SOUTH + RING_WIDTH, RING_WEST + RING_WIDTH, RING_NORTH)
    ptap(cell, RING_EAST, RING_SOUTH + RING_WIDTH, RING_EAST + RING_WIDTH, RING_NORTH)

    # The four ptap1 cells leave their Metal1 0.21 um apart at the corners, under the 0.22 um
    # that wide Metal1 needs beside it (M1.e); a patch joins each corner.
    for x in (RING_WEST, RING_EAST):
        rect(cell, "Metal1", x + 0.3, RING_SOUTH + 0.5, x + RING_WIDTH - 0.3, RING_SOUTH + RING_WIDTH + 1.0)
        rect(cell, "Metal1", x + 0.3, RING_NORTH - 1.0, x + RING_WIDTH - 0.3, ring_top - 0.5)

    via(cell, "Metal1", "Metal3", GND_SOUTH_X[0], RING_SOUTH + 0.25, GND_SOUTH_X[1],
        RING_SOUTH + RING_WIDTH - 0.25)
    rect(cell, "Metal3", GND_SOUTH_X[0], 0, GND_SOUTH_X[1], RING_SOUTH + RING_WIDTH - 0.25)
    via(cell, "Metal1", "Metal3", RING_EAST + 0.2, EMIT_Y[0], RING_EAST + RING_WIDTH - 0.2,
        EMIT_Y[1])
    rect(cell, "Metal3", RING_EAST + 0.2, EMIT_Y[0], WIDTH, EMIT_Y[1])
    pins["GND"] = [("Metal3", pya.DBox(GND_SOUTH_X[0], 0, GND_SOUTH_X[1], PIN_DEPTH)),
                   ("Metal3", pya.DBox(WIDTH - PIN_DEPTH, EMIT_Y[0], WIDTH, EMIT_Y[1]))]

    # ------------------------------------------------------------------------------------------
    # M1 cascode
    # ------------------------------------------------------------------------------------------
    mos_x = centre - MOS_WIDTH / 2
    place(cell, mos, mos_x, MOS_Y)

    # source and drain combs
    # Even strips are the source (QC) and leave south into the QC bus, odd strips the drain (T1)
    # and leave north into the T1 bus. Each takes Via1 only on its own half of the finger, so
    # that the Metal2 of source and drain never run side by side (QC to T1 coupling).
    split = MOS_Y + MOS_HEIGHT / 2
    for k in range(MOS_FINGERS + 1):
        x = mos_x + 0.15 + k * MOS_PITCH
        if k % 2 == 0:
            y1, y2 = MOS_Y, split - 0.1
            rect(cell, "Metal2", x - STRIP_HALF, QC_BUS_Y[0] + 0.2, x + STRIP_HALF, y2)
        else:
            y1, y2 = split + 0.1, MOS_Y + MOS_HEIGHT
            rect(cell, "Metal2", x - STRIP_HALF, y1, x + STRIP_HALF, T1_BUS_Y[1])
        rect(cell, "Metal1", x - STRIP_HALF, y1, x + STRIP_HALF, y2)
        via1_column(cell, x, y1, y2)

    # gate strap
    # The 64 fingers are joined by a poly strap on the source side, where the Metal1 over it
    # adds to Cgs rather than to Cgd.
    gate_x1 = mos_x + 0.24
    gate_x2 = mos_x + 0.34 + (MOS_FINGERS - 1) * MOS_PITCH + 0.35
    rect(cell, "GatPoly", gate_x1, MOS_Y - 0.72, gate_x2, MOS_Y - 0.30)
    for j in range(MOS_FINGERS):
        x = mos_x + 0.34 + j * MOS_PITCH
        rect(cell, "GatPoly", x, MOS_Y - 0.30, x + 0.25, MOS_Y - 0.18)
        rect(cell, "Cont", x + 0.045, MOS_Y - 0.59, x + 0.205, MOS_Y - 0.43)
    rect(cell, "Metal1", mos_x - 1.4, MOS_Y - 1.55, gate_x2, MOS_Y - 0.35)

    # T1 bus and pin
    drain_x1 = mos_x + 0.15 + MOS_PITCH - STRIP_HALF
    drain_x2 = mos_x + 0.15 + (MOS_FINGERS - 1) * MOS_PITCH + STRIP_HALF
    rect(cell, "Metal2", drain_x1, T1_BUS_Y[0], drain_x2, T1_BUS_Y[1])
    via(cell, "Metal2", "Metal3", drain_x1, T1_BUS_Y[0], drain_x2, T1_BUS_Y[1])
    rect(cell, "Metal3", drain_x1, T1_PIN_Y[0], WIDTH, T1_PIN_Y[1])
    pins["T1"] = [("Metal3", pya.DBox(WIDTH - PIN_DEPTH, T1_PIN_Y[0], WIDTH, T1_PIN_Y[1]))]

    # ------------------------------------------------------------------------------------------
    # Rg and VCAS
    # ------------------------------------------------------------------------------------------
    place(cell, gate_resistor, RG_X, RG_Y)

    # G1, the south head to the gate strap
    rect(cell, "Metal1", mos_x - 1.4, MOS_Y - 1.55, mos_x - 0.4, RG_Y - 0.13)
    rect(cell, "Metal1", RG_X + 19.0, RG_Y - 1.13, mos_x - 0.4, RG_Y - 0.13)

    # VCAS, the north head to Metal4
    rect(cell, "Metal1", RG_X + 0.02, RG_Y + RG_LENGTH + 0.13, RG_X + 3.0, VCAS_PAD_Y[1])
    via(cell, "Metal1", "Metal4", RG_X + 0.02, VCAS_PAD_Y[0], RG_X + 3.0, VCAS_PAD_Y[1])
    rect(cell, "Metal4", 0, VCAS_PAD_Y[0], RG_X + 3.0, VCAS_PAD_Y[1])
    rect(cell, "Metal4", VCAS_X[0], 0, VCAS_X[1], VCAS_PAD_Y[1])
    pins["VCAS"] = [("Metal4", pya.DBox(0, VCAS_PAD_Y[0], VCAS_X[1], VCAS_PAD_Y[1])),
                    ("Metal4", pya.DBox(VCAS_X[0], 0, VCAS_X[1], PIN_DEPTH))]

    return cell, pins

