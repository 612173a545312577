# ----------------------------------------------------------------------------------------------
# iguma_core.py: Iguma's drawn core, blocks placed and wired
# ----------------------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iguma_core.py
# writes build/gds/iguma_core.gds (relative to the working folder, the project's root).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import label, new_layout, place, rect, via, write  # noqa: E402
import bias        # noqa: E402
import bypass      # noqa: E402
import passives    # noqa: E402
import stage       # noqa: E402

OUTPUT = os.environ.get("IGUMA_GDS", "build/gds/iguma_core.gds")

# ---- floorplan: block origins, um --------------------------------------------------------------
# South row: the DC block at the west edge beside the bias block, and the bypass block on the DC
# block's north edge. A routing channel above them, then the stage with the load to its east, the
# cascode-gate MIM over the stage's west end, and the supply decoupling across the top. The
# emitter bus runs down the west edge, the ground spine (TopMetal2) down the east edge.
STAGE_Y   = 119.5                # above the bypass block and the channel's two top tracks
INPUT_AT  = (0.0,    0.0)
BIAS_AT   = (65.2,   0.0)
BYPASS_AT = (0.0,   48.2)
STAGE_AT  = (10.0,  STAGE_Y)
LOAD_AT   = (117.5, STAGE_Y - 1.5)
VCAS_AT   = (0.0,   STAGE_Y + 56.2)
DECAP_AT  = (0.0,   STAGE_Y + 106.4)

CORE_EAST  = 180.0
SPINE_X    = (170.0, 180.0)      # GND, TopMetal2
VDD_RISER  = (166.5, 169.5)      # bias supply, Metal2

# ---- channel tracks between the bias block and the stage, Metal4, y um -------------------------
IREF_TRACK = (63.0, 65.0)
BQ2_TRACK  = (67.0, 69.0)
B_TRACK    = (71.0, 73.0)
VCAS_TRACK = (STAGE_Y - 5.0, STAGE_Y - 3.0)
B_TAP_X    = (45.2, 53.2)        # TopVia2 on the DC block's top plate
B_RISER_X  = (57.0, 59.0)        # TopMetal2
B_TOP_Y    = (STAGE_Y + 0.25, STAGE_Y + 2.25)
B_DROP     = 6.0                 # stack depth on the stage's B pin
GND_STRAP  = (STAGE_Y - 2.5, STAGE_Y - 0.5)    # Metal3, stage and load grounds to the spine

# ---- west edge ---------------------------------------------------------------------------------
EMIT_BUS   = (0.0, 6.0)          # Metal3
VCAS_RISER = (6.5, 9.5)          # Metal4
TOP_GAP    = (STAGE_Y + 52.7, STAGE_Y + 55.7)    # between the stage and the cascode-gate MIM

# ---- bypass routes -----------------------------------------------------------------------------
# BYP and BYPB leave the bias block's north-west corner on Metal2 and run west along the channel
# to the bars' far heads. T1 runs on TopMetal2 from Co's top plate north over the stage, between
# Q1's units 2 and 3, and east along the T1 bus to a stack. Where it crosses the Q1 row a 12 um
# TopMetal1 strip under it, tied to the substrate ring at both ends, takes most of the field that
# would couple tank 1 to the emitter sheet (0.45 fF without it, 0.12 fF with it). The block's
# ground line enters the stage's substrate ring.
BYPB_RUN_Y = (STAGE_Y - 2.3, STAGE_Y - 2.0)
BYP_RUN_Y  = (STAGE_Y - 1.2, STAGE_Y - 0.9)
T1_RISE_X  = (38.0, 40.0)
T1_RUN_Y   = (STAGE_Y + 45.0, STAGE_Y + 47.0)
T1_STACK   = (44.3, STAGE_Y + 43.0, 46.9, STAGE_Y + 47.0)    # Metal3 to TopMetal2, on T1
T1_SHIELD  = (33.0, STAGE_Y + 11.3, 45.0, STAGE_Y + 32.6)    # TopMetal1, ring to ring
RING_TIE_X = (38.18, 39.82)
RING_Y     = STAGE_Y + 12.3


def shifted(pins, origin):
    """A block's pins in core coordinates: {net: [(metal, DBox)]}."""
    dx, dy = origin
    return {net: [(metal, box.moved(pya.DVector(dx, dy))) for metal, box in boxes]
            for net, boxes in pins.items()}


def pin(pins, net, metal=None, index=0):
    boxes = [box for m, box in pins[net] if metal is None or m == metal]
    return boxes[index]


def wire(cell, metal, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)


def draw():
    layout = new_layout()
    core = layout.create_cell("iguma_core")

    # ------------------------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------------------------
    stage_cell, stage_pins = stage.draw(layout)
    bias_cell, bias_pins = bias.draw(layout)
    cells = passives.draw(layout)
    placed = {}
    for name, cell, pins, origin in (
            ("stage", stage_cell, stage_pins, STAGE_AT),
            ("bias", bias_cell, bias_pins, BIAS_AT),
            ("input", *cells["input_block"], INPUT_AT),
            ("load", *cells["load_block"], LOAD_AT),
            ("vcas", *cells["vcas_block"], VCAS_AT),
            ("decap", *cells["decap_block"], DECAP_AT)):
        place(core, cell, *origin)
        placed[name] = shifted(pins, origin)
    st, bi, inp, ld, vc, dc = (placed[k] for k in ("stage", "bias", "input", "load", "vcas", "decap"))

    bypass_cell, path = bypass.draw(layout)
    place(core, bypass_cell, *BYPASS_AT)
    path = {net: box.moved(pya.DVector(*BYPASS_AT)) for net, box in path.items()}

    # ------------------------------------------------------------------------------------------
    # Channel: bias block to stage
    # ------------------------------------------------------------------------------------------
    # B: the DC block's top plate up the gap beside the bias block to the stage's south B pin,
    # Rb's north pin joining on the Metal4 track. The rise carries the input's RF current into
    # Q1's bases over 100 um, so it runs on TopMetal2 between long via arrays: about 2 ohm in
    # series with the base, vias included, against about 4 ohm for 2.5 um of Metal3.
    b_stage = pin(st, "B", index=1)
    b_input = pin(inp, "B", "Metal3")
    b_bias = pin(bi, "B")
    via(core, "TopMetal1", "TopMetal2", B_TAP_X[0], b_input.bottom, b_input.right, b_input.top)
    wire(core, "TopMetal2", B_TAP_X[0], b_input.bottom, B_RISER_X[1], b_input.top)
    wire(core, "TopMetal2", B_RISER_X[0], b_input.bottom, B_RISER_X[1], B_TOP_Y[1])
    wire(core, "TopMetal2", b_stage.left, B_TOP_Y[0], B_RISER_X[1], B_TOP_Y[1])
    via(core, "Metal3", "TopMetal2", b_stage.left, b_stage.bottom, b_stage.right,
        b_stage.bottom + B_DROP)
    wire(core, "Metal3", b_bias.left, b_bias.bottom, b_bias.right, B_TRACK[1])
    wire(core, "Metal4", B_RISER_X[0], B_TRACK[0], b_bias.right, B_TRACK[1])
    via(core, "Metal4", "TopMetal2", B_RISER_X[0], B_TRACK[0], B_RISER_X[1], B_TRACK[1])
    via(core, "Metal3", "Metal4", b_bias.left, B_TRACK[0], b_bias.right, B_TRACK[1])

    # BQ2: the replica's base
    q_stage, q_bias = pin(st, "BQ2"), pin(bi, "BQ2")
    wire(core, "Metal3", q_bias.left, q_bias.bottom, q_bias.right, BQ2_TRACK[1])
    wire(core, "Metal3", q_stage.left, BQ2_TRACK[0], q_stage.right, q_stage.top)
    wire(core, "Metal4", q_stage.left, BQ2_TRACK[0], q_bias.right, BQ2_TRACK[1])
    via(core, "Metal3", "Metal4", q_stage.left, BQ2_TRACK[0], q_stage.right, BQ2_TRACK[1])
    via(core, "Metal3", "Metal4", q_bias.left, BQ2_TRACK[0], q_bias.right, BQ2_TRACK[1])

    # IREF: the replica's collector; jogs west under the BQ2 track
    i_stage, i_bias = pin(st, "IREF"), pin(bi, "IREF", index=0)
    wire(core, "Metal3", i_bias.left, i_bias.bottom, i_bias.right, IREF_TRACK[1])
    wire(core, "Metal4", i_stage.left, IREF_TRACK[0], i_bias.right, IREF_TRACK[1])
    wire(core, "Metal3", i_stage.left, IREF_TRACK[0], i_stage.right, i_stage.top)
    via(core, "Metal3", "Metal4", i_bias.left, IREF_TRACK[0], i_bias.right, IREF_TRACK[1])
    via(core, "Metal3", "Metal4", i_stage.left, IREF_TRACK[0], i_stage.right, IREF_TRACK[1])

    # VCAS: Rc's feed from the bias block to the stage's south VCAS pin (Metal4)
    v_stage, v_bias = pin(st, "VCAS", index=1), pin(bi, "VCAS")
    wire(core, "Metal3", v_bias.left, v_bias.bottom, v_bias.right, VCAS_TRACK[1])
    wire(core, "Metal4", v_stage.left, VCAS_TRACK[0], v_bias.right, VCAS_TRACK[1])
    wire(core, "Metal4", v_stage.left, VCAS_TRACK[0], v_stage.right, v_stage.top)
    via(core, "Metal3", "Metal4", v_bias.left, VCAS_TRACK[0], v_bias.right, VCAS_TRACK[1])

    # ------------------------------------------------------------------------------------------
    # West edge: emitter bus and the cascode-gate MIM
    # ------------------------------------------------------------------------------------------
    e_stage = pin(st, "EMIT")
    e_mim = pin(vc, "EMIT", "Metal3", index=1)
    wire(core, "Metal3", EMIT_BUS[0], e_stage.bottom, e_stage.right, e_stage.top)
    wire(core, "Metal3", EMIT_BUS[0], e_stage.bottom, EMIT_BUS[1], TOP_GAP[1])
    wire(core, "Metal3", EMIT_BUS[0], TOP_GAP[0], e_mim.right, TOP_GAP[1])
    wire(core, "Metal3", e_mim.left, TOP_GAP[0], e_mim.right, e_mim.top)

    c_stage = pin(st, "VCAS", index=0)
    c_mim = pin(vc, "VCAS", "Metal4", index=1)
    wire(core, "Metal4", VCAS_RISER[0], c_stage.bottom, c_stage.right, c_stage.top)
    wire(core, "Metal4", VCAS_RISER[0], c_stage.bottom, VCAS_RISER[1], TOP_GAP[1])
    wire(core, "Metal4", VCAS_RISER[0], TOP_GAP[0], c_mim.right, TOP_GAP[1])
    wire(core, "Metal4", c_mim.left, TOP_GAP[0], c_mim.right, c_mim.top)

    # ------------------------------------------------------------------------------------------
    # Stage to load: T1
    # ------------------------------------------------------------------------------------------
    t_stage, t_load = pin(st, "T1"), pin(ld, "T1", "Metal3", index=0)
    for metal in ("Metal3", "Metal4"):
        wire(core, metal, t_stage.left, t_load.bottom, t_load.right, t_load.top)

    # ------------------------------------------------------------------------------------------
    # Ground: stage, load, bias and decoupling to the TopMetal2 spine
    # ------------------------------------------------------------------------------------------
    g_stage = pin(st, "GND", index=1)
    g_load = pin(ld, "GND", "Metal3")
    gap = (g_stage.right + 0.1, t_stage.right + 3.4)
    wire(core, "Metal3", g_stage.left, g_stage.bottom, gap[1], g_stage.top)
    wire(core, "Metal3", gap[0], GND_STRAP[0], gap[1], g_stage.top)
    wire(core, "Metal3", gap[0], GND_STRAP[0], SPINE_X[1], GND_STRAP[1])
    wire(core, "Metal3", g_load.left, GND_STRAP[0], g_load.right, g_load.top)
    wire(core, "Metal3", SPINE_X[0], GND_STRAP[0] - 3.0, SPINE_X[1], GND_STRAP[1])
    via(core, "Metal3", "TopMetal2", SPINE_X[0], GND_STRAP[0] - 3.0, SPINE_X[1], GND_STRAP[1])

    g_bias = pin(bi, "GND", index=0)
    wire(core, "Metal4", g_bias.left, g_bias.bottom, SPINE_X[1], g_bias.top)
    via(core, "Metal4", "TopMetal2", SPINE_X[0], g_bias.bottom, SPINE_X[1], g_bias.top)

    g_decap = pin(dc, "GND", "Metal4", index=1)
    wire(core, "Metal4", g_decap.left, g_decap.bottom, SPINE_X[1], g_decap.top)
    via(core, "Metal4", "TopMetal2", SPINE_X[0], g_decap.bottom, SPINE_X[1], g_decap.top)

    top = DECAP_AT[1] + cells["decap_block"][0].dbbox().height()
    wire(core, "TopMetal2", SPINE_X[0], 0.0, SPINE_X[1], top)

    # ------------------------------------------------------------------------------------------
    # Supply: decoupling to the load and to the bias block
    # ------------------------------------------------------------------------------------------
    d_load = pin(ld, "VDD", "Metal4")
    d_decap = pin(dc, "VDD", "Metal4", index=0)
    jog = (d_load.top + 16.0, d_load.top + 24.0)
    wire(core, "Metal4", d_load.left, d_load.bottom, d_load.right, jog[1])
    wire(core, "Metal4", d_load.left, jog[0], d_decap.right, jog[1])
    wire(core, "Metal4", d_decap.left, jog[0], d_decap.right, d_decap.top)

    d_east = pin(dc, "VDD", "Metal4", index=1)
    d_bias = pin(bi, "VDD")
    wire(core, "Metal4", d_east.left, d_east.bottom, VDD_RISER[1], d_east.top)
    wire(core, "Metal4", d_bias.left, d_bias.bottom, VDD_RISER[1], d_bias.top)
    wire(core, "Metal2", VDD_RISER[0], d_bias.bottom, VDD_RISER[1], d_east.top)
    via(core, "Metal2", "Metal4", VDD_RISER[0], d_bias.bottom, VDD_RISER[1], d_bias.top)
    via(core, "Metal2", "Metal4", VDD_RISER[0], d_east.bottom, VDD_RISER[1], d_east.top)

    # ------------------------------------------------------------------------------------------
    # Bypass path
    # ------------------------------------------------------------------------------------------
    # T1: TopMetal2 from Co's top plate to a stack on the stage's T1 bus
    landing = path["T1"]
    wire(core, "TopMetal2", T1_RISE_X[0], landing.bottom, T1_RISE_X[1], T1_RUN_Y[1])
    wire(core, "TopMetal2", T1_RISE_X[0], T1_RUN_Y[0], T1_STACK[2], T1_RUN_Y[1])
    via(core, "Metal3", "TopMetal2", *T1_STACK)
    wire(core, "TopMetal1", *T1_SHIELD)
    for y in (T1_SHIELD[1] + 0.18, T1_SHIELD[3] - 1.82):
        via(core, "Metal1", "TopMetal1", RING_TIE_X[0], y, RING_TIE_X[1], y + 1.64)

    # BYPB: bias block to Rgs's far head
    b_north, lead = pin(bi, "BYPB"), path["BYPB"]
    wire(core, "Metal2", b_north.left, b_north.bottom, b_north.right, BYPB_RUN_Y[1])
    wire(core, "Metal2", lead.left, BYPB_RUN_Y[0], b_north.right, BYPB_RUN_Y[1])
    wire(core, "Metal2", lead.left, lead.bottom, lead.right, BYPB_RUN_Y[1])

    # BYP: bias block to Rg1's and Rg2's far heads
    y_north, lead = pin(bi, "BYP", "Metal2"), path["BYP"]
    wire(core, "Metal2", y_north.left, y_north.bottom, y_north.right, BYP_RUN_Y[1])
    wire(core, "Metal2", lead.left, BYP_RUN_Y[0], y_north.right, BYP_RUN_Y[1])
    wire(core, "Metal2", lead.left, lead.bottom, lead.right, BYP_RUN_Y[1])

    # GND: the block's ground line on into the stage's substrate ring
    line = path["GND"]
    wire(core, "Metal1", line.left, line.bottom, line.right, RING_Y)

    # ------------------------------------------------------------------------------------------
    # Ports on the core's edge, and the inner nets that the model reads
    # ------------------------------------------------------------------------------------------
    d_port = pin(dc, "VDD", "Metal3", index=1)
    wire(core, "Metal3", d_port.left, d_port.bottom, CORE_EAST, d_port.top)
    label(core, "Metal3", "VDD", CORE_EAST - 1.0, d_port.center().y)
    for net in ("T1", "T2", "RFOUT"):
        box = pin(ld, net, "Metal3", index=-1)
        wire(core, "Metal3", box.left, box.bottom, CORE_EAST, box.top)
        label(core, "Metal3", net, CORE_EAST - 1.0, box.center().y)

    i_port = pin(bi, "IREF", index=1)
    wire(core, "Metal3", i_port.left - 4.2, i_port.bottom, i_port.right, i_port.top)
    wire(core, "Metal3", i_port.left - 4.2, 0.0, i_port.left - 2.2, i_port.top)
    label(core, "Metal3", "IREF", i_port.left - 3.2, 1.0)
    en = pin(bi, "EN")
    label(core, "Metal3", "EN", en.center().x, 1.0)
    byp = pin(bi, "BYP", "Metal3")
    label(core, "Metal3", "BYP", byp.center().x, 1.0)
    trig = path["TRIG"]
    label(core, "Metal3", "TRIG", trig.center().x, trig.center().y)
    g_south = pin(bi, "GND", index=1)
    label(core, "Metal4", "GND", g_south.center().x, 1.0)
    label(core, "TopMetal2", "GND", (SPINE_X[0] + SPINE_X[1]) / 2, top - 2.0)
    label(core, "Metal3", "IN", 1.0, pin(inp, "IN", "Metal3").center().y)
    label(core, "Metal3", "EMIT", 1.0, e_stage.center().y)

    for net, (metal, x, y) in stage.PROBES.items():
        label(core, metal, net, x + STAGE_AT[0], y + STAGE_AT[1])
    metal, x, y = bias.X_PROBE
    label(core, metal, "X", x + BIAS_AT[0], y + BIAS_AT[1])

    return layout, core


if __name__ == "__main__":
    layout, core = draw()
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    write(layout, core, OUTPUT)
    box = core.dbbox()
    print(f"iguma_core: {box.width():.1f} um x {box.height():.1f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2, written to {OUTPUT}")
