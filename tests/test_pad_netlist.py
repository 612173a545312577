# ----------------------------------------------------------------------------------------------
# test_pad_netlist.py: MOS recognition and bad input in layout/pad_netlist.py
# ----------------------------------------------------------------------------------------------
import importlib.util
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pad_netlist.py"

_spec = importlib.util.spec_from_file_location("pad_netlist", SCRIPT)
pad_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pad_netlist)

# ---- layers -----------------------------------------------------------------------------------
ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
METAL1         = (8, 0)
METAL1_LABEL   = (8, 25)
PSD            = (14, 0)
NWELL          = (31, 0)
MIM            = (36, 0)
METAL5         = (67, 0)
METAL5_LABEL   = (67, 25)
TOPMETAL1      = (126, 0)
TOPMETAL1_LABEL = (126, 25)

# ---- a two-finger device, um: source, drain, source across two gates joined north --------------
DEVICE = [
    (ACTIV,   (0.0, 0.0, 1.5, 2.0)),
    (GATPOLY, (0.4, -0.2, 0.53, 2.6)),
    (GATPOLY, (0.97, -0.2, 1.1, 2.6)),
    (GATPOLY, (0.4, 2.2, 1.1, 2.6)),
    (CONT,    (0.12, 0.9, 0.28, 1.06)),
    (CONT,    (0.67, 0.9, 0.83, 1.06)),
    (CONT,    (1.22, 0.9, 1.38, 1.06)),
    (CONT,    (0.67, 2.32, 0.83, 2.48)),
    (METAL1,  (0.6, 0.5, 0.9, 1.5)),
    (METAL1,  (0.6, 2.25, 0.9, 2.55)),
    (METAL1,  (0.05, -1.0, 0.35, 1.2)),
    (METAL1,  (1.15, -1.0, 1.45, 1.2)),
    (METAL1,  (0.05, -1.0, 1.45, -0.6)),
]
LABELS = [("D", 0.75, 1.0), ("G", 0.75, 2.4), ("S", 0.2, 0.0)]

# substrate tie: joined to S for the nmos, its own net SUB for the pmos
PTAP = [
    (ACTIV,   (-0.2, -3.0, 0.6, -2.2)),
    (PSD,     (-0.3, -3.1, 0.7, -2.1)),
    (CONT,    (0.12, -2.68, 0.28, -2.52)),
]
PTAP_TO_S = [(METAL1, (0.05, -2.8, 0.35, -1.0))]
PTAP_ALONE = [(METAL1, (0.0, -2.8, 0.4, -2.4))]

# pmos: NWell, pSD over the device, an n+ well tie on S
WELL = [
    (NWELL,   (-0.5, -0.5, 2.8, 3.0)),
    (PSD,     (-0.2, -0.3, 1.6, 2.7)),
    (ACTIV,   (1.8, 0.0, 2.4, 0.6)),
    (CONT,    (2.02, 0.22, 2.18, 0.38)),
    (METAL1,  (1.15, 0.1, 2.3, 0.5)),
]


# MIM: Metal5 bottom plate, the MIM layer, TopMetal1 top plate, and a substrate tie
CAPACITOR = [
    (METAL5,    (-0.6, -0.6, 10.6, 5.6)),
    (MIM,       (0.0, 0.0, 10.0, 5.0)),
    (TOPMETAL1, (0.5, 0.4, 9.5, 4.6)),
    (ACTIV,     (12.0, 0.0, 12.8, 0.8)),
    (PSD,       (11.9, -0.1, 12.9, 0.9)),
    (CONT,      (12.32, 0.32, 12.48, 0.48)),
    (METAL1,    (12.2, 0.2, 12.6, 0.6)),
]


def draw(path, boxes, labels, name="dut", label_layer=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, x, y, *layer in labels:
        cell.shapes(layout.layer(*(layer[0] if layer else METAL1_LABEL))).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def schematic(path, ports, name="dut"):
    path.write_text(f".subckt {name} {' '.join(ports)}\n.ends {name}\n")
    return path


def rules():
    """Round coefficients for every layer pair: these tests judge devices, not capacitance."""
    table = {kind: defaultdict(lambda: 10.0)
             for kind in ("defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap")}
    table["defaultsidewall"] = defaultdict(lambda: (10.0, 0.0))
    return table


# ---- known answers ----------------------------------------------------------------------------
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_device(tmp_path, model):
    if model == "sg13_lv_nmos":
        boxes, labels, ports = DEVICE + PTAP + PTAP_TO_S, LABELS, ["D", "G", "S"]
    else:
        boxes = DEVICE + PTAP + PTAP_ALONE + WELL
        labels, ports = LABELS + [("SUB", 0.2, -2.6)], ["D", "G", "S", "SUB"]
    gds = draw(tmp_path / "dut.gds", boxes, labels)
    found_ports, found, caps = pad_netlist.extract(gds, "dut", schematic(tmp_path / "dut.spice", ports), rules())

    assert found_ports == ports
    assert len(found) == 1
    nodes, name, size = found[0]
    assert name == model
    assert nodes == ["D", "G", "S", "S"]
    assert size["w"] == pytest.approx(4.0)
    assert size["l"] == pytest.approx(0.13)
    assert size["ng"] == 2
    assert sum(caps.values()) > 0

    out = tmp_path / "dut_extracted.spice"
    pad_netlist.write(out, gds, "dut", found_ports, found, caps)
    lines = [line.split() for line in out.read_text().splitlines() if line.startswith("XM")]
    assert lines == [["XM1", "D", "G", "S", "S", model, "w=4u", "l=0.13u", "ng=2"]]


def test_mim_capacitor(tmp_path):
    labels = [("TOP", 5.0, 2.5, TOPMETAL1_LABEL), ("BOTTOM", 0.0, 5.3, METAL5_LABEL), ("SUB", 12.4, 0.4)]
    gds = draw(tmp_path / "dut.gds", CAPACITOR, labels)
    ports = ["TOP", "BOTTOM", "SUB"]
    found_ports, found, caps = pad_netlist.extract(gds, "dut", schematic(tmp_path / "dut.spice", ports), rules())

    assert found_ports == ports
    assert len(found) == 1
    nodes, name, size = found[0]
    assert (nodes, name) == (["TOP", "BOTTOM"], "cap_cmim")
    assert size["w"] == pytest.approx(10.0)
    assert size["l"] == pytest.approx(5.0)
    # the plates over the MIM are the device's own, not wiring
    assert caps.get(("BOTTOM", "TOP"), 0.0) == 0.0

    out = tmp_path / "dut_extracted.spice"
    pad_netlist.write(out, gds, "dut", found_ports, found, caps)
    lines = [line.split() for line in out.read_text().splitlines() if line.startswith("XC")]
    assert lines == [["XC1", "TOP", "BOTTOM", "cap_cmim", "w=10u", "l=5u"]]


# ---- bad input --------------------------------------------------------------------------------
def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "dut.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file " * 8)
    with pytest.raises(pad_netlist.ExtractionError, match="cannot read"):
        pad_netlist.extract(gds, "dut", schematic(tmp_path / "dut.spice", ["D", "G", "S"]), rules())


def test_gate_without_drain_fails(tmp_path):
    """A gate that runs off the end of its Activ has diffusion on one side only."""
    boxes = [(layer, box) for layer, box in DEVICE if box != (0.97, -0.2, 1.1, 2.6)]
    boxes += [(GATPOLY, (1.3, -0.2, 1.6, 2.6)), (GATPOLY, (0.4, 2.2, 1.6, 2.6))]
    gds = draw(tmp_path / "dut.gds", boxes + PTAP + PTAP_TO_S, LABELS)
    with pytest.raises(pad_netlist.ExtractionError, match="no source and drain"):
        pad_netlist.extract(gds, "dut", schematic(tmp_path / "dut.spice", ["D", "G", "S"]), rules())


# ---- the drawn control pad against its schematic ---------------------------------------------
# Needs build/gds/iguma_pad_in.gds from make layout; without it the extraction fails.
def schematic_devices(path, name):
    """(nodes, model, sizes) of each instance inside .subckt name, sizes in um."""
    text = Path(path).read_text()
    body = text.split(f".subckt {name}", 1)[1].split(f".ends {name}", 1)[0]
    found = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=")
                sizes[key] = int(value) if key == "ng" else float(value.rstrip("u"))
        found.append((nodes[:-1], nodes[-1], sizes))
    return found


def test_control_pad_matches_its_schematic():
    schematic = ROOT / "circuits" / "iguma_pad_in.spice"
    gds = ROOT / "build" / "gds" / "iguma_pad_in.gds"
    ports, found, _ = pad_netlist.extract(gds, "iguma_pad_in", schematic, rules())
    assert ports == ["PAD", "CORE", "VDD", "GND", "TRIG"]

    def key(device):
        """A resistor's two ends in either order."""
        nodes, model, sizes = device
        if model == "rppd":
            nodes = sorted(nodes[:2]) + nodes[2:]
        return (model, tuple(nodes), tuple(sorted((k, round(v, 3)) for k, v in sizes.items())))

    drawn = sorted(map(key, found))
    assert drawn == sorted(map(key, schematic_devices(schematic, "iguma_pad_in")))

    # the pull-down's gate: from VDD through Ct, from TRIG through Rt, and no device gated by TRIG
    pull = [device for device in found if device[1] == "sg13_lv_nmos" and device[0][1] == "GATE"]
    assert len(pull) == 1 and pull[0][0] == ["CORE", "GATE", "GND", "GND"]
    assert [device[0] for device in found if device[1] == "cap_cmim"] == [["GATE", "VDD"]]
    assert not [device for device in found if device[1].startswith("sg13") and device[0][1] == "TRIG"]
    chain, net = {}, "TRIG"
    for nodes, model, _ in found:
        if model == "rppd" and "PAD" not in nodes:
            chain.setdefault(nodes[0], []).append(nodes[1])
            chain.setdefault(nodes[1], []).append(nodes[0])
    path = [net]
    while net != "GATE" and len(path) <= len(chain):
        net = next(n for n in chain[net] if n not in path)
        path.append(net)
    assert path[-1] == "GATE" and len(path) == 5
