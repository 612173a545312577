# ----------------------------------------------------------------------------------------------
# test_rules.py: known answers for layout/rules.py
# ----------------------------------------------------------------------------------------------
import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

# ---- layers -----------------------------------------------------------------------------------
ACTIV, CONT, PSD, NWELL, NSD_BLOCK, IND = (1, 0), (6, 0), (14, 0), (31, 0), (7, 21), (27, 0)
GATPOLY = (5, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


# ---- drawing ----------------------------------------------------------------------------------

def draw(path, shapes, top="TOP", child=None, child_at=()):
    """A GDS of boxes (layer, (x1, y1, x2, y2) in um) in top, and of child's boxes placed at child_at."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("CHILD")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in child_at:
            cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    """A 2 um pSD-PWell tie with one contact, lower left at (x, y)."""
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.2, y - 0.2, x + 2.2, y + 2.2)),
            (CONT, (x + 0.92, y + 0.92, x + 1.08, y + 1.08))]


def nmos(x, y=0.0, length=4.0):
    """An nmos-like N+ Activ of length um along x, gate across it, lower left at (x, y)."""
    gate = x + length / 2
    return [(ACTIV, (x, y, x + length, y + 2)), (GATPOLY, (gate - 0.1, y - 0.3, gate + 0.1, y + 2.3)),
            (CONT, (x + 0.2, y + 0.92, x + 0.36, y + 1.08))]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def counts(path, cell=None):
    found = rules.check(path, cell)
    return len(found["lu_b_violations"]), len(found["wide_space_violations"])


def fails(result, *words):
    assert result.returncode == 2, result
    assert result.stdout == ""
    message = result.stderr.lower()
    assert "error" in message and all(w.lower() in message for w in words), result.stderr


# ---- LU.b -------------------------------------------------------------------------------------

def test_nmos_25um_from_the_only_tie_fails(tmp_path):
    result = run(draw(tmp_path / "far.gds", tie() + nmos(2 + 25)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lu_b_violations": 1, "wide_space_violations": 0}
    assert "LU.b" in result.stderr and "(27.000, 0.000)-(31.000, 2.000)" in result.stderr


def test_nmos_15um_from_the_tie_passes(tmp_path):
    result = run(draw(tmp_path / "near.gds", tie() + nmos(2 + 15)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lu_b_violations": 0, "wide_space_violations": 0}
    assert result.stderr == ""


def test_every_part_of_n_activ_within_20um(tmp_path):
    # from 15 um to 25 um off the tie: the part past 20.000 um is the violation
    found = rules.check(draw(tmp_path / "long.gds", tie() + nmos(2 + 15, length=10)))
    [piece] = found["lu_b_violations"]
    assert (piece.box.left, piece.box.right) == pytest.approx((22.0, 27.0), abs=1e-3)
    assert (piece.box.bottom, piece.box.top) == pytest.approx((0.0, 2.0), abs=1e-3)


@pytest.mark.parametrize("far_end, expected", [(19.9, 0), (20.1, 1)])
def test_reach_is_20um(tmp_path, far_end, expected):
    assert counts(draw(tmp_path / "edge.gds", tie() + nmos(2 + far_end - 4))) == (expected, 0)


@pytest.mark.parametrize("side", ["west", "east"])
def test_tie_on_either_side(tmp_path, side):
    # the nmos is 25 um west of the tie, or 25 um east: same answer
    x = -25 - 4 if side == "west" else 2 + 25
    near = x + 10 if side == "west" else x - 10
    assert counts(draw(tmp_path / f"{side}.gds", tie() + nmos(x))) == (1, 0)
    assert counts(draw(tmp_path / f"{side}_near.gds", tie() + nmos(near))) == (0, 0)


@pytest.mark.parametrize("order", ["violation_first", "violation_last"])
def test_lu_b_shape_order(tmp_path, order):
    shapes = nmos(2 + 25) + tie() + nmos(2 + 5)
    shapes = shapes if order == "violation_first" else shapes[::-1]
    assert counts(draw(tmp_path / "order.gds", shapes)) == (1, 0)


def test_two_far_nmos_count_two(tmp_path):
    assert counts(draw(tmp_path / "two.gds", tie() + nmos(2 + 25) + nmos(-25 - 4) + nmos(2 + 8))) == (2, 0)


def test_what_is_not_a_tie(tmp_path):
    no_contact = [s for s in tie() if s[0] != CONT]
    assert counts(draw(tmp_path / "bare.gds", no_contact + nmos(2 + 15))) == (1, 0)
    in_nwell = tie() + [(NWELL, (-1, -1, 3, 3))]
    assert counts(draw(tmp_path / "pmos.gds", in_nwell + nmos(2 + 15))) == (1, 0)


def test_what_is_not_n_activ_in_pwell(tmp_path):
    ntap = nmos(2 + 25) + [(NWELL, (2 + 24, -1, 2 + 30, 3))]
    assert counts(draw(tmp_path / "ntap.gds", tie() + ntap)) == (0, 0)
    emitter = nmos(2 + 25) + [(NSD_BLOCK, (2 + 24.9, -0.1, 2 + 29.1, 2.1))]
    assert counts(draw(tmp_path / "emitter.gds", tie() + emitter)) == (0, 0)


def test_hierarchy_is_flattened(tmp_path):
    # the far nmos sits in a cell placed twice: two violations
    path = draw(tmp_path / "hier.gds", tie(), child=nmos(0), child_at=[(2 + 25, 0), (2 + 25, 40)])
    assert counts(path) == (2, 0)
    path = draw(tmp_path / "hier_tie.gds", nmos(2 + 25), child=tie(), child_at=[(14, 0)])
    assert counts(path) == (0, 0)


# ---- wide-metal space -------------------------------------------------------------------------

# metal, wide line width, narrow line width (at the threshold), bad space, legal space, run; um
E_CASES = [
    ("Metal1",    0.50, 0.30, 0.20, 0.22, 5.0),
    ("Metal2",    0.50, 0.39, 0.22, 0.24, 5.0),
    ("Metal3",    0.50, 0.39, 0.22, 0.24, 5.0),
    ("Metal4",    0.50, 0.39, 0.22, 0.24, 5.0),
    ("Metal5",    0.50, 0.39, 0.22, 0.24, 5.0),
    ("TopMetal2", 6.00, 5.00, 4.00, 5.00, 60.0),
]


def lines(layer, widths, spaces, run, x=0.0, y=0.0):
    """Vertical lines of the given widths, left to right, spaces between them, each run um long."""
    shapes = []
    for i, w in enumerate(widths):
        shapes.append((layer, (x, y, x + w, y + run)))
        x += w + (spaces[i] if i < len(spaces) else 0)
    return shapes


@pytest.mark.parametrize("metal, wide, narrow, bad, legal, run", E_CASES)
def test_wide_lines_at_bad_and_legal_space(tmp_path, metal, wide, narrow, bad, legal, run):
    layer = METAL[metal]
    found = rules.check(draw(tmp_path / "bad.gds", lines(layer, [wide, wide], [bad], run)))
    [gap] = found["wide_space_violations"]
    assert gap.space == pytest.approx(bad, abs=1e-3)
    assert (gap.box.left, gap.box.right) == pytest.approx((wide, wide + bad), abs=2e-3)
    assert counts(draw(tmp_path / "legal.gds", lines(layer, [wide, wide], [legal], run))) == (0, 0)
    assert counts(draw(tmp_path / "narrow.gds", lines(layer, [narrow, narrow], [bad], run))) == (0, 0)
    assert counts(draw(tmp_path / "one_wide.gds", lines(layer, [narrow, wide], [bad], run))) == (0, 1)


def test_rule_names_per_metal(tmp_path):
    shapes = []
    for i, layer in enumerate(METAL.values()):
        shapes += lines(layer, [6.0, 6.0], [0.2], 60.0, x=20.0 * i)
    names = [v.rule for v in rules.check(draw(tmp_path / "all.gds", shapes))["wide_space_violations"]]
    assert names == ["M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "TM2.bR"]


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.2, 1)])
def test_run_above_1um(tmp_path, run, expected):
    # the short line sets the run; the long one beside it is wide
    shapes = [(METAL["Metal2"], (0, 0, 0.5, 5)), (METAL["Metal2"], (0.72, 2, 1.22, 2 + run))]
    assert counts(draw(tmp_path / "run.gds", shapes)) == (0, expected)


@pytest.mark.parametrize("run, expected", [(50.0, 0), (52.0, 1)])
def test_topmetal2_run_above_50um(tmp_path, run, expected):
    shapes = [(METAL["TopMetal2"], (0, 0, 6, 80)), (METAL["TopMetal2"], (10, 10, 16, 10 + run))]
    assert counts(draw(tmp_path / "tm2.gds", shapes)) == (0, expected)


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = lines(METAL["TopMetal2"], [6.0, 3.0], [4.0], 60.0) + [(IND, (-1, -1, 6.5, 61))]
    assert counts(draw(tmp_path / "ind.gds", shapes)) == (0, 0)


@pytest.mark.parametrize("metal", ["Metal1", "Metal3"])
def test_wider_than_10um_over_10um(tmp_path, metal):
    layer = METAL[metal]
    found = rules.check(draw(tmp_path / "f.gds", lines(layer, [10.5, 10.5], [0.5], 12.0)))
    assert [v.rule for v in found["wide_space_violations"]] == [f"M{metal[-1]}.f"]
    assert found["wide_space_violations"][0].space == pytest.approx(0.5, abs=1e-3)
    assert counts(draw(tmp_path / "f_legal.gds", lines(layer, [10.5, 10.5], [0.6], 12.0))) == (0, 0)
    assert counts(draw(tmp_path / "f_width.gds", lines(layer, [10.0, 10.0], [0.5], 12.0))) == (0, 0)
    assert counts(draw(tmp_path / "f_run.gds", lines(layer, [10.5, 10.5], [0.5], 10.0))) == (0, 0)


@pytest.mark.parametrize("order", ["violation_first", "violation_last"])
def test_wide_space_shape_order(tmp_path, order):
    bad = lines(METAL["Metal1"], [0.5, 0.5], [0.2], 5.0)
    clean = (lines(METAL["Metal1"], [0.5, 0.5], [0.22], 5.0, x=10.0)
             + lines(METAL["Metal1"], [0.3, 0.3], [0.2], 5.0, x=20.0))
    shapes = bad + clean if order == "violation_first" else clean + bad[::-1]
    assert counts(draw(tmp_path / "order.gds", shapes)) == (0, 1)


def test_two_gaps_count_two(tmp_path):
    # a narrow line between two wide ones, 0.2 um each side
    shapes = lines(METAL["Metal1"], [0.5, 0.2, 0.5], [0.2, 0.2], 5.0)
    assert counts(draw(tmp_path / "two.gds", shapes)) == (0, 2)
    path = draw(tmp_path / "hier.gds", [], child=lines(METAL["Metal2"], [0.5, 0.5], [0.22], 5.0),
                child_at=[(0, 0), (0, 20)])
    assert counts(path) == (0, 2)


def test_ring_corner_of_two_strips(tmp_path):
    # a strip's end 0.21 um from another's side over 1.6 um, as at a tie ring's corner
    shapes = [(METAL["Metal1"], (0, 0, 20, 1.7)), (METAL["Metal1"], (0.025, 1.91, 1.625, 20))]
    found = rules.check(draw(tmp_path / "corner.gds", shapes))
    [gap] = found["wide_space_violations"]
    assert gap.rule == "M1.e" and gap.space == pytest.approx(0.21, abs=1e-3)


# ---- inputs that must fail --------------------------------------------------------------------

def test_missing_file(tmp_path):
    fails(run(tmp_path / "none.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    fails(run(path), "not a readable layout")


def test_empty_and_cut_files(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    fails(run(tmp_path / "empty.gds"), "not a readable layout")
    whole = draw(tmp_path / "whole.gds", tie() + nmos(2 + 25)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    fails(run(tmp_path / "cut.gds"), "not a readable layout")


def test_no_layer_the_rules_need(tmp_path):
    fails(run(draw(tmp_path / "other.gds", [((99, 0), (0, 0, 5, 5)), (CONT, (0, 0, 1, 1))])), "no shapes")


def test_cell_names(tmp_path):
    path = draw(tmp_path / "named.gds", tie() + nmos(2 + 25), top="STAGE")
    fails(run(path, "NOSUCH"), "no cell")
    result = run(path, "STAGE")
    assert result.returncode == 0 and figures(result.stdout)["lu_b_violations"] == 1

    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("SECOND").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two_tops.gds"))
    fails(run(tmp_path / "two_tops.gds"), "2 top cells")
    assert counts(tmp_path / "two_tops.gds", "STAGE") == (1, 0)


def test_errors_raise_in_process(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(tmp_path / "none.gds")
    with pytest.raises(rules.RuleError, match="no shapes"):
        rules.check(draw(tmp_path / "blank.gds", []))


# ---- the extracted netlist that ties the counts to the cell -------------------------------------

def test_netlist_must_define_the_cell(tmp_path):
    path = draw(tmp_path / "named.gds", tie() + nmos(2 + 25), top="STAGE")
    (tmp_path / "good.spice").write_text("* extracted\n.SUBCKT stage A B\nX1 A B GND sg13_lv_nmos\n.ends\n")
    result = run(path, "STAGE", "--netlist", tmp_path / "good.spice")
    assert result.returncode == 0 and figures(result.stdout) == {"lu_b_violations": 1, "wide_space_violations": 0}

    (tmp_path / "other.spice").write_text(".subckt stage_block A B\n.ends\n* .subckt STAGE in a comment\n")
    fails(run(path, "STAGE", "--netlist", tmp_path / "other.spice"), "no subcircuit stage")
    fails(run(path, "STAGE", "--netlist", tmp_path / "none.spice"), "no such netlist")
    (tmp_path / "garbled.spice").write_bytes(bytes(range(128, 256)))
    fails(run(path, "STAGE", "--netlist", tmp_path / "garbled.spice"), "cannot be read")
    fails(run(path, "--netlist", tmp_path / "good.spice"), "needs the cell")
