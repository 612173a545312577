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


def draw(path, boxes, labels, name="dut"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, x, y in labels:
        cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(text, x, y))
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
        nodes, model, sizes = device
        return (model, tuple(nodes), tuple(sorted((k, round(v, 3)) for k, v in sizes.items())))

    drawn = sorted(map(key, found))
    assert drawn == sorted(map(key, schematic_devices(schematic, "iguma_pad_in")))
    trigger = [device for device in found if device[0][1] == "TRIG"]
    assert len(trigger) == 1 and trigger[0][0] == ["CORE", "TRIG", "GND", "GND"]
