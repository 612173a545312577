#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# rules.py: LU.b and wide-metal spacing measured on a GDS
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# ---- layers (GDS layer, datatype) -------------------------------------------------------------
ACTIV        = (1, 0)
CONT         = (6, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
IND          = (27, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
DIGISUB      = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---- LU.b, um ---------------------------------------------------------------------------------
TIE_REACH    = 20.0
OCTAGON      = 1        # klayout.db sizing mode of the DRC deck's octagon_limit

# ---- wide-metal space: rule, metal, width over, run over, least space; um ----------------------
WIDE_SPACE = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]

Violation = namedtuple("Violation", "rule box space")


class RuleError(Exception):
    """A layout that cannot be measured: missing, garbled, no such cell, or none of the layers."""


# ---- reading ----------------------------------------------------------------------------------

def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.exists():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise RuleError(f"{path}: not a readable layout: {e}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name!r}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}); name the cell to check")
    return layout, tops[0]


def flat(layout, cell, spec):
    """The shapes of one layer under cell, hierarchy flattened and merged."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return round(um / layout.dbu)


# ---- LU.b -------------------------------------------------------------------------------------

def latchup(layout, cell):
    """N+ Activ in PWell farther than 20 um from every contacted pSD-PWell tie, one box a piece."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # no PWell under NWell, PWell block or the digital substrate's edge
    digisub_edge = digisub - digisub.sized(-to_dbu(layout, 0.001))
    no_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK) + digisub_edge

    # The npn13G2 emitter lies under nSD block and is left out, as in the kit's deck; its collector
    # strips are N+ Activ and are checked. Its pSD ring has no contact in the PCell, so it is not
    # a tie here, though the kit's deck counts every pSD Activ in PWell as one.
    n_activ = activ - (psd + flat(layout, cell, NSD_BLOCK)) - no_pwell
    ties = ((activ & psd) - no_pwell).interacting(flat(layout, cell, CONT))

    # reach of the ties
    # One octagon sizing by 20 um: the kit's deck takes forty 0.5 um steps, which land within
    # 0.03 um of it at the corners and nowhere else.
    reach = ties.sized(to_dbu(layout, TIE_REACH), OCTAGON)

    beyond = (n_activ - reach).merged()
    return [Violation("LU.b", p.bbox().to_dtype(layout.dbu), None) for p in beyond.each()]


# ---- wide-metal space -------------------------------------------------------------------------

def wide_spacing(layout, cell):
    """Gaps under the least space beside a wide line over a long run, one per gap and rule."""
    found = []
    inductor = flat(layout, cell, IND)
    for rule, metal_name, width, run, space in WIDE_SPACE:
        metal = flat(layout, cell, METALS[metal_name])
        if metal.is_empty():
            continue

        # wide part of each line
        half = to_dbu(layout, width / 2)
        wide = (metal - inductor if rule.startswith("TM2") else metal).sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off: with it on, a wide line's own wide part, lying on its edge, hides the
        # gap to a second wide line, and such gaps go unseen (as they do in the kit's deck).
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
                                       to_dbu(layout, run) + 1, None, False)
        if pairs.is_empty():
            continue

        # one marker a gap
        # A gap between two wide lines is found from both sides; the two markers merge.
        markers = db.Region([pair.normalized().polygon(1) for pair in pairs.each()]).merged()
        for marker in markers.each():
            box = marker.bbox()
            least = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
            found.append(Violation(rule, box.to_dtype(layout.dbu), least * layout.dbu))
    return found


# ---- check ------------------------------------------------------------------------------------

def check(path, cell_name=None):
    layout, cell = read_layout(path, cell_name)
    needed = [ACTIV, *METALS.values()]
    if all(flat(layout, cell, spec).is_empty() for spec in needed):
        raise RuleError(f"{path}: cell {cell.name!r} holds no shapes on Activ, Metal1-Metal5 or TopMetal2")
    return {"lu_b_violations":       sorted(latchup(layout, cell), key=position),
            "wide_space_violations": sorted(wide_spacing(layout, cell), key=position)}


def position(violation):
    return violation.rule, violation.box.left, violation.box.bottom


def describe(violation):
    b = violation.box
    where = f"({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f}) um"
    if violation.rule == "LU.b":
        return f"LU.b: N+ Activ at {where} beyond {TIE_REACH:g} um of every substrate tie"
    limit = next(space for rule, _, _, _, space in WIDE_SPACE if rule == violation.rule)
    return f"{violation.rule}: space {violation.space:.3f} um, under {limit:g} um, at {where}"


def defines_cell(netlist, cell):
    """Raises RuleError unless the SPICE netlist defines a subcircuit named cell.

    The sign-off extracts its netlist from the same GDS; the check ties the counts to it."""
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    try:
        text = path.read_text(encoding="utf-8", errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        raise RuleError(f"{path}: cannot be read: {e}") from e
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return
    raise RuleError(f"{path}: defines no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="the cell's extracted netlist, which must define it")
    args = parser.parse_args(argv)
    try:
        if args.netlist is not None:
            if args.cell is None:
                raise RuleError("--netlist needs the cell's name")
            defines_cell(args.netlist, args.cell)
        figures = check(args.gds, args.cell)
    except RuleError as e:
        print(f"rules.py: error: {e}", file=sys.stderr)
        return 2

    for name, violations in figures.items():
        for violation in violations:
            print(describe(violation), file=sys.stderr)
    for name, violations in figures.items():
        print(f"{name} = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
