# ----------------------------------------------------------------------------------------------
# test_lef.py: known answers for layout/lef.py
# ----------------------------------------------------------------------------------------------
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.py"

_spec = importlib.util.spec_from_file_location("lef", SCRIPT)
lef = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lef)

# ---- layers -----------------------------------------------------------------------------------
ACTIV          = (1, 0)
METAL1         = (8, 0)
METAL2         = (10, 0)
METAL1_LABEL   = (8, 25)
METAL2_LABEL   = (10, 25)


# ---- drawing ----------------------------------------------------------------------------------

def draw(path, boxes, texts):
    """A GDS whose top cell BLOCK holds boxes (layer, (x1, y1, x2, y2)) and texts (layer, name, x, y), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BLOCK")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, name, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def section(text, start, end):
    return re.search(rf"(?s)\n\s*{start}\n(.*?)\n\s*{end}\n", text).group(1)


def shapes(body):
    """{layer: [RECT numbers]} of a PIN's PORT or of OBS."""
    found, layer = {}, None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append([float(word) for word in words[1:5]])
    return found


# A 10 x 8 um block: A on Metal1 at the west, Y on Metal2 at the north, one inner Metal1 wire
BOXES = [
    (ACTIV,  (0.0, 0.0, 10.0, 8.0)),
    (METAL1, (0.0, 1.0, 3.0, 2.0)),
    (METAL1, (5.0, 1.0, 6.0, 2.0)),
    (METAL2, (6.0, 5.0, 9.0, 8.0)),
]
LABELS = [(METAL1_LABEL, "A", 1.0, 1.5), (METAL2_LABEL, "Y", 7.0, 6.0)]


# ---- known answers ----------------------------------------------------------------------------

def test_block_size_pins_and_obstructions(tmp_path):
    gds = draw(tmp_path / "block.gds", BOXES, LABELS + [(METAL1_LABEL, "PROBE", 5.5, 1.5)])
    text = lef.abstract(gds, "BLOCK", ["A", "Y"])

    assert "CLASS BLOCK ;" in text
    assert re.search(r"SIZE 10\.000 BY 8\.000 ;", text)
    assert re.findall(r"PIN (\S+)", text) == ["A", "Y"]
    assert shapes(section(text, "PIN A", "END A")) == {"Metal1": [[0.0, 1.0, 3.0, 2.0]]}
    assert shapes(section(text, "PIN Y", "END Y")) == {"Metal2": [[6.0, 5.0, 9.0, 8.0]]}
    assert shapes(section(text, "OBS", "END")) == {"Metal1": [[5.0, 1.0, 6.0, 2.0]]}


def test_power_and_ground_uses(tmp_path):
    gds = draw(tmp_path / "block.gds", BOXES,
               [(METAL1_LABEL, "GND", 1.0, 1.5), (METAL2_LABEL, "VDD", 7.0, 6.0)])
    text = lef.abstract(gds, "BLOCK", ["VDD", "GND"])
    assert "USE POWER" in section(text, "PIN VDD", "END VDD")
    assert "USE GROUND" in section(text, "PIN GND", "END GND")


def test_origin_follows_the_drawing(tmp_path):
    gds = draw(tmp_path / "block.gds", [(ACTIV, (-2.0, -1.0, 10.0, 8.0))] + BOXES[1:], LABELS)
    text = lef.abstract(gds, "BLOCK", ["A", "Y"])
    assert "ORIGIN 2.000 1.000 ;" in text
    assert "SIZE 12.000 BY 9.000 ;" in text


# ---- failures ---------------------------------------------------------------------------------

def test_label_on_no_metal_fails(tmp_path):
    gds = draw(tmp_path / "block.gds", BOXES, [(METAL1_LABEL, "A", 1.0, 1.5), (METAL2_LABEL, "Y", 2.0, 6.0)])
    with pytest.raises(lef.LefError, match="Y on Metal2"):
        lef.abstract(gds, "BLOCK", ["A", "Y"])


def test_port_without_label_fails(tmp_path):
    gds = draw(tmp_path / "block.gds", BOXES, LABELS[:1])
    with pytest.raises(lef.LefError, match="Y"):
        lef.abstract(gds, "BLOCK", ["A", "Y"])


def test_missing_gds_fails(tmp_path):
    schematic = tmp_path / "block.spice"
    schematic.write_text(".subckt BLOCK A Y\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds"), "BLOCK",
                             str(tmp_path / "block.lef"), "--schematic", str(schematic)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not (tmp_path / "block.lef").exists()


# ---- the drawn control pad -------------------------------------------------------------------
# Needs build/gds/iguma_pad_in.gds from make layout; without it the abstract fails.
def test_control_pad_has_trig_on_its_south_edge():
    ports = lef.read_ports(ROOT / "circuits" / "iguma_pad_in.spice", "iguma_pad_in")
    assert ports == ["PAD", "CORE", "VDD", "GND", "TRIG"]
    text = lef.abstract(ROOT / "build" / "gds" / "iguma_pad_in.gds", "iguma_pad_in", ports)
    assert re.findall(r"PIN (\S+)", text) == ports
    pins = {port: shapes(section(text, f"PIN {port}", f"END {port}")) for port in ("CORE", "TRIG")}
    for port, found in pins.items():
        assert list(found) == ["Metal3"], port
        assert min(rect[1] for rect in found["Metal3"]) == 0.0, port
