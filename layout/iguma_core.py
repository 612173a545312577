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
import passives    # noqa: E402
import stage       # noqa: E402

OUTPUT = os.environ.get("IGUMA_GDS", "build/gds/iguma_core.gds")

# ---- floorplan: block origins, um --------------------------------------------------------------
# South row: the DC block at the west edge beside the bias block. A routing channel above them,
# then the stage with the load to its east, the cascode-gate MIM over the stage's west end, and
# the supply decoupling across the top. The emitter bus runs down the west edge, the ground spine
# (TopMetal2) down the east edge.
INPUT_AT  = (0.0,    0.0)
BIAS_AT   = (65.2,   0.0)
STAGE_AT  = (10.0,  80.0)
LOAD_AT   = (117.5, 78.5)
VCAS_AT   = (0.0,  136.2)
DECAP_AT  = (0.0,  186.4)

CORE_EAST  = 180.0
SPINE_X    = (170.0, 180.0)      # GND, TopMetal2
VDD_RISER  = (166.5, 169.5)      # bias supply, Metal2

# ---- channel tracks between the bias block and the stage, Metal4, y um -------------------------
IREF_TRACK = (63.0, 65.0)
BQ2_TRACK  = (67.0, 69.0)
B_TRACK    = (71.0, 73.0)
VCAS_TRACK = (75.0, 77.0)
GND_STRAP  = (77.5, 79.5)        # Metal3, stage and load grounds to the spine

# ---- west edge ---------------------------------------------------------------------------------
EMIT_BUS   = (0.0, 6.0)          # Metal3
VCAS_RISER = (6.5, 9.5)          # Metal4
TOP_GAP    = (132.7, 135.7)      # between the stage and the cascode-gate MIM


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

    # ------------------------------------------------------------------------------------------
    # Channel: bias block to stage
    # ------------------------------------------------------------------------------------------
    # B: the DC block's east pin and Rb's north pin both reach the stage's south B pin
    b_stage = pin(st, "B", index=1)
    b_input = pin(inp, "B", "Metal3")
    wire(core, "Metal3", b_input.left, b_input.bottom, b_stage.right, b_input.top)
    wire(core, "Metal3", b_stage.left, b_input.bottom, b_stage.right, b_stage.top)
    b_bias = pin(bi, "B")
    wire(core, "Metal3", b_bias.left, b_bias.bottom, b_bias.right, B_TRACK[1])
    wire(core, "Metal4", b_stage.left, B_TRACK[0], b_bias.right, B_TRACK[1])
    via(core, "Metal3", "Metal4", b_stage.left, B_TRACK[0], b_stage.right, B_TRACK[1])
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
