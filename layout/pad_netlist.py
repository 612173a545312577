#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# pad_netlist.py: extracted netlists of the pad cells from their GDS
# ----------------------------------------------------------------------------------------------
# Magic cannot extract the kit's ESD diodes, so the pad cells are extracted here: devices are
# recognised by the kit's marker layers, MOS devices by their gates, MIM capacitors by their MIM
# layer, and capacitances are worked out from the drawn metal with
# the nominal coefficients of the kit's Magic rules, in Magic's manner (area to the first
# conductor below, fringe beside each edge, coupling between neighbours on one layer).
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# ---- layers (GDS layer, datatype) -------------------------------------------------------------
ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
PSD            = (14, 0)
NWELL          = (31, 0)
THICK_OXIDE    = (44, 0)
POLY_RES       = (128, 0)
MIM            = (36, 0)
RECOG_ESD      = (99, 30)
TEXT_DATATYPE  = 25

# metals from the bottom up: name, layer, via to the next, name in the Magic rules
METALS = [
    ("Metal1",    (8, 0),   (19, 0),  "m1"),
    ("Metal2",    (10, 0),  (29, 0),  "m2"),
    ("Metal3",    (30, 0),  (49, 0),  "m3"),
    ("Metal4",    (50, 0),  (66, 0),  "m4"),
    ("Metal5",    (67, 0),  (125, 0), "m5"),
    ("TopMetal1", (126, 0), (133, 0), "m6"),
    ("TopMetal2", (134, 0), None,     "m7"),
]

# ---- fringe and coupling, um ------------------------------------------------------------------
FRINGE_BAND  = 1.0       # an edge's fringe is shared among the conductors under this band
SIDE_HALO    = 8.0       # the rules' sidehalo: no coupling beyond it
HEAD_REACH   = 0.28      # a resistor's Metal1 head beyond its body
DBU          = 0.001
SMALLEST     = 1e-3      # fF; smaller capacitors are left out


class ExtractionError(Exception):
    """A GDS, schematic or rule file that cannot be read, or a device whose terminals are not found."""


def um(value):
    return value * DBU


def inside(polygon):
    """A point just inside a rectangle or a rectangular ring, in um."""
    corner = polygon.bbox().p1
    return db.DPoint(um(corner.x + 10), um(corner.y + 10))


# ----------------------------------------------------------------------------------------------
# The kit's coefficients
# ----------------------------------------------------------------------------------------------
def coefficients(path):
    """The nominal section of the Magic rules: aF/um2 for areas, aF/um for edges."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read the kit's extraction rules: {error}") from None
    match = re.search(r"^variants \(\)\s*$(.*?)^variants ", text, re.M | re.S)
    if not match:
        raise ExtractionError(f"{path} has no nominal section 'variants ()'")

    table = defaultdict(dict)
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) < 3 or not words[0].startswith("default"):
            continue
        names = [word.split(",")[0].removeprefix("all") for word in words[1:] if not re.match(r"-?[\d.]", word)]
        values = [float(word) for word in words[1:] if re.match(r"-?[\d.]", word)]
        if words[0] in ("defaultareacap", "defaultperimeter"):
            table[words[0]][names[0]] = values[0]
        elif words[0] == "defaultsidewall":
            table[words[0]][names[0]] = (values[0], values[1] if len(values) > 1 else 0.0)
        elif words[0] in ("defaultoverlap", "defaultsideoverlap"):
            table[words[0]][names[0], names[2]] = values[0]

    shorts = [short for *_, short in METALS]
    missing = [f"{kind} {short}" for short in shorts
               for kind in ("defaultareacap", "defaultperimeter", "defaultsidewall") if short not in table[kind]]
    missing += [f"{kind} {upper} {lower}" for n, upper in enumerate(shorts)
                for lower in shorts[:n] + ["difflvnonfet", "nwell", "pwell"]
                for kind in ("defaultoverlap", "defaultsideoverlap") if (upper, lower) not in table[kind]]
    if missing:
        raise ExtractionError(f"{path} lacks {', '.join(missing[:4])}")
    return table


# ----------------------------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------------------------
class Drawing:
    """The flattened cell's conductors joined into nets, named by the labels on metal."""

    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ExtractionError(f"cannot read {path}: {error}") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise ExtractionError(f"{path} holds no cell {name}")
        l2n = self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        def drawn(spec):
            return l2n.make_layer(self.layout.layer(*spec), f"layer{spec[0]}_{spec[1]}")

        # ---- diffusion and wells: the n+ in an NWell ties it, other diffusion is an island ----
        # A gate splits the diffusion under it into source and drain.
        activ, psd = drawn(ACTIV), drawn(PSD)
        self.poly = drawn(GATPOLY)
        self.psd = psd
        self.thick_oxide = drawn(THICK_OXIDE)
        self.nwell = drawn(NWELL)
        self.gate = activ & self.poly
        self.tie = activ & self.nwell - psd
        self.diffusion = activ - self.tie - self.poly
        self.substrate_tie = activ & psd - self.nwell
        l2n.register(self.gate, "gate")
        l2n.register(self.tie, "tie")
        l2n.register(self.diffusion, "diffusion")
        contact = drawn(CONT)
        for layer in (self.nwell, self.tie, self.diffusion, self.poly, contact):
            l2n.connect(layer)
        l2n.connect(self.tie, self.nwell)
        l2n.connect(self.tie, contact)
        l2n.connect(self.diffusion, contact)
        l2n.connect(self.poly, contact)

        # ---- metals, their labels and vias ----------------------------------------------
        self.metals = []
        for name, spec, _, short in METALS:
            metal = drawn(spec)
            label = l2n.make_text_layer(self.layout.layer(spec[0], TEXT_DATATYPE), f"{name}_label")
            l2n.connect(metal)
            l2n.connect(metal, label)
            self.metals.append((short, metal))
        l2n.connect(contact, self.metals[0][1])
        for (_, _, via_spec, _), (_, lower), (_, upper) in zip(METALS, self.metals, self.metals[1:]):
            via = drawn(via_spec)
            l2n.connect(via)
            l2n.connect(lower, via)
            l2n.connect(via, upper)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(self.top.name)
        self.nets = list(self.circuit.each_net())
        self.cache = {}

    @staticmethod
    def name(net):
        return net.name or f"n{net.cluster_id}"

    def net_at(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return self.name(net) if net else None

    def shapes(self, net, layer):
        key = (net.cluster_id, id(layer))
        if key not in self.cache:
            self.cache[key] = self.l2n.shapes_of_net(net, layer, True).merged()
        return self.cache[key]

    def marker(self, spec):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec))).merged()


# ----------------------------------------------------------------------------------------------
# Devices, recognised by the kit's marker layers
# ----------------------------------------------------------------------------------------------
def substrate_net(drawing):
    names = {drawing.net_at(drawing.diffusion, inside(polygon)) for polygon in drawing.substrate_tie.each()}
    if len(names) != 1 or None in names:
        raise ExtractionError(f"the substrate must be tied to one net; its ties are on {sorted(map(str, names))}")
    return names.pop()


def esd_diodes(drawing):
    """diodevdd_2kv has its PAD diffusion in an NWell, diodevss_2kv on the substrate."""
    found = []
    boxes = sorted((polygon.bbox() for polygon in drawing.marker(RECOG_ESD).each()), key=lambda box: box.bottom)
    for box in boxes:
        marked = db.Region(box)
        centre = db.Region(db.Box(box.center(), box.center()).enlarged(10, 10))
        model = "diodevss_2kv" if (centre & drawing.nwell).is_empty() else "diodevdd_2kv"
        pad = drawing.net_at(drawing.diffusion, db.DPoint(um(box.center().x), um(box.center().y)))
        wells = list((drawing.nwell & marked).each())
        ties = list((drawing.substrate_tie & marked).each())
        vdd = drawing.net_at(drawing.nwell, inside(wells[0])) if wells else None
        vss = drawing.net_at(drawing.diffusion, inside(ties[0])) if ties else None
        if not (pad and vdd and vss):
            raise ExtractionError(f"the terminals of the ESD diode at {box.center().to_dtype(DBU)} um were not found")
        found.append(([vdd, pad, vss], model, {}))
    return found


def resistors(drawing, substrate):
    """rppd bodies; the two sides with Metal1 just beyond them are the heads."""
    found = []
    metal1 = drawing.metals[0][1]
    for polygon in drawing.marker(POLY_RES).each():
        box = polygon.bbox().to_dtype(DBU)
        x, y = box.center().x, box.center().y
        along_y = [db.DPoint(x, box.bottom - HEAD_REACH), db.DPoint(x, box.top + HEAD_REACH)]
        along_x = [db.DPoint(box.left - HEAD_REACH, y), db.DPoint(box.right + HEAD_REACH, y)]
        for points, length, width in ((along_y, box.height(), box.width()), (along_x, box.width(), box.height())):
            heads = [drawing.net_at(metal1, point) for point in points]
            if all(heads):
                found.append(([*heads, substrate], "rppd", {"w": width, "l": length}))
                break
        else:
            raise ExtractionError(f"the resistor at {box.center()} um has no Metal1 head at both ends")
    return found


def mos_devices(drawing, substrate):
    """Gate poly over Activ: sg13_lv_pmos inside an NWell (under pSD), sg13_lv_nmos outside.
    The fingers of one Activ island that share their gate and their two diffusion nets are one
    device, with w their sum and ng their count; a diffusion net that is also the bulk is the
    source. Terminals in the kit's order d g s b."""
    fingers = defaultdict(list)
    for polygon in drawing.gate.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ExtractionError(f"the gate at {box.center().to_dtype(DBU)} um is not a rectangle")
        centre = box.center()
        at = db.DPoint(um(centre.x), um(centre.y))
        spot = db.Region(db.Box(centre, centre).enlarged(1, 1))
        if not (spot & drawing.thick_oxide).is_empty():
            raise ExtractionError(f"the gate at {at} um is thick oxide, which this extraction does not know")
        if (spot & drawing.nwell).is_empty():
            model, bulk = "sg13_lv_nmos", substrate
        elif (spot & drawing.psd).is_empty():
            raise ExtractionError(f"the gate at {at} um stands in an NWell without pSD")
        else:
            model, bulk = "sg13_lv_pmos", drawing.net_at(drawing.nwell, at)

        # the channel runs across the gate, between diffusion on two opposite sides
        step = 10
        across_x = [db.DPoint(um(box.left - step), at.y), db.DPoint(um(box.right + step), at.y)]
        across_y = [db.DPoint(at.x, um(box.bottom - step)), db.DPoint(at.x, um(box.top + step))]
        for points, length, width in ((across_x, box.width(), box.height()), (across_y, box.height(), box.width())):
            sides = [drawing.net_at(drawing.diffusion, point) for point in points]
            if all(sides):
                break
        else:
            raise ExtractionError(f"the gate at {at} um has no source and drain on opposite sides")
        gate = drawing.net_at(drawing.poly, at)
        if not (gate and bulk):
            raise ExtractionError(f"the gate or bulk of the {model} at {at} um was not found")
        key = (model, gate, bulk, frozenset(sides), length)
        fingers[key].append(width)

    found = []
    for (model, gate, bulk, sides, length), widths in sorted(fingers.items(), key=lambda item: str(item[0])):
        if len(sides) != 2:
            raise ExtractionError(f"the {model} on gate {gate} has its source tied to its drain")
        source, drain = sorted(sides, key=lambda net: (net != bulk, net != gate, net))
        size = {"w": um(sum(widths)), "l": um(length), "ng": len(widths)}
        found.append(([drain, gate, source, bulk], model, size))
    return found


def mim_capacitors(drawing):
    """cap_cmim: the top plate is the TopMetal1 over the MIM layer, the bottom plate the Metal5
    under it; w across x, l across y, as the kit's PCell draws them."""
    found = []
    top_metal, bottom_metal = drawing.metals[5][1], drawing.metals[4][1]
    for polygon in drawing.marker(MIM).each():
        if not polygon.is_box():
            raise ExtractionError(f"the MIM at {polygon.bbox().center().to_dtype(DBU)} um is not a rectangle")
        box = polygon.bbox().to_dtype(DBU)
        centre = box.center()
        top, bottom = drawing.net_at(top_metal, centre), drawing.net_at(bottom_metal, centre)
        if not (top and bottom):
            raise ExtractionError(f"the plates of the MIM at {centre} um were not found")
        found.append(([top, bottom], "cap_cmim", {"w": box.width(), "l": box.height()}))
    return found


# ----------------------------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------------------------
def capacitances(drawing, rules, substrate):
    """{(net, net): aF} to the first conductor below each area and edge, and between neighbours.
    TopMetal1 over a MIM is that capacitor's top plate, which the device itself accounts for."""
    caps = defaultdict(float)
    mim = drawing.marker(MIM)
    nets = drawing.nets
    names = {net.cluster_id: drawing.name(net) for net in nets}

    def add(a, b, value):
        if a != b and value > 0:
            caps[tuple(sorted((a, b)))] += value

    # conductors below each metal, nearest first: lower metals, diffusion, wells
    levels = [(short, {names[n.cluster_id]: drawing.shapes(n, layer) - (mim if short == "m6" else db.Region())
                       for n in nets}) for short, layer in drawing.metals]
    diffusion = {}
    for net in nets:
        diffusion[names[net.cluster_id]] = drawing.shapes(net, drawing.diffusion) + drawing.shapes(net, drawing.tie)
    wells = {names[n.cluster_id]: drawing.shapes(n, drawing.nwell) for n in nets}
    below = [(short, regions) for short, regions in levels] + [("difflvnonfet", diffusion), ("nwell", wells)]
    whole = {short: sum(regions.values(), db.Region()).merged() for short, regions in below}
    band = int(round(FRINGE_BAND / DBU))

    for index, (short, regions) in enumerate(levels):
        under = list(reversed(below[:index])) + below[len(levels):]
        for name, region in regions.items():
            if region.is_empty():
                continue

            # ---- area: to the first conductor below, else the substrate --------------------
            left = region.dup()
            for lower, conductors in under:
                for other, shape in conductors.items():
                    add(name, other, um(um((left & shape).area())) * rules["defaultoverlap"][short, lower])
                left -= whole[lower]
            add(name, substrate, um(um(left.area())) * rules["defaultareacap"][short])

            # ---- fringe: a band beside the edges, not under this layer's other shapes -----------
            fringe = region.sized(band) - region - whole[short]
            for lower, conductors in under:
                for other, shape in conductors.items():
                    add(name, other, um(um((fringe & shape).area())) / FRINGE_BAND * rules["defaultsideoverlap"][short, lower])
                fringe -= whole[lower]
            add(name, substrate, um(um(fringe.area())) / FRINGE_BAND * rules["defaultperimeter"][short])

        # ---- coupling between neighbours on this layer -------------------------------------
        capacitance, offset = rules["defaultsidewall"][short]
        pieces = sorted((name, region) for name, region in regions.items() if not region.is_empty())
        for n, (name, region) in enumerate(pieces):
            for other, neighbour in pieces[n + 1:]:
                pairs = region.separation_check(neighbour, int(round(SIDE_HALO / DBU)), False, db.Metrics.Projection)
                for pair in pairs.each():
                    length = min(pair.first.length(), pair.second.length()) * DBU
                    add(name, other, capacitance * length / max(pair.distance() * DBU + offset, 0.01))
    return caps


# ----------------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------------
def ports_of(schematic, name):
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read the schematic: {error}") from None
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise ExtractionError(f"{schematic} has no .subckt {name}")
    return match.group(1).split()


def extract(gds, name, schematic, rules):
    drawing = Drawing(gds, name)
    substrate = substrate_net(drawing)
    found = (esd_diodes(drawing) + resistors(drawing, substrate) + mos_devices(drawing, substrate)
             + mim_capacitors(drawing))
    ports = ports_of(schematic, name)
    labelled = {drawing.name(net) for net in drawing.nets}
    if missing := [port for port in ports if port not in labelled]:
        raise ExtractionError(f"{gds} has no labelled net {', '.join(missing)}")
    caps = capacitances(drawing, rules, substrate)
    return ports, found, caps


def write(path, gds, name, ports, found, caps):
    prefixes = {"rppd": "XR", "sg13_lv_nmos": "XM", "sg13_lv_pmos": "XM", "cap_cmim": "XC"}
    counts = defaultdict(int)
    lines = [f"* {name}, generated by layout/pad_netlist.py from {gds}: do not edit",
             "* devices from the kit's markers; capacitance from the drawn metal with the nominal",
             "* coefficients of the kit's Magic rules",
             f".subckt {name} {' '.join(ports)}", "", "* ---- devices"]
    for nodes, model, size in found:
        prefix = prefixes.get(model, "XD")
        counts[prefix] += 1
        sizes = " ".join(f"{key}={value}" if key == "ng" else f"{key}={value:.4g}u" for key, value in size.items())
        lines.append(f"{prefix}{counts[prefix]:<3} {' '.join(nodes):<20} {model} {sizes}".rstrip())
    lines += ["", "* ---- wiring capacitance"]
    total = 0.0
    for n, ((a, b), attofarads) in enumerate(sorted(caps.items())):
        if attofarads / 1000 >= SMALLEST:
            lines.append(f"Cw{n:<4} {a:<6} {b:<6} {attofarads / 1000:.4f}f")
            total += attofarads / 1000
    lines += [f".ends {name}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the pad cells from their GDS.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="circuits/{cell}.spice")
    parser.add_argument("--out", default="build/pads/{cell}.spice")
    args = parser.parse_args(argv)

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("pad_netlist: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        rules = coefficients(Path(kit) / TECH)
        for cell in args.cells:
            gds, out = args.gds.format(cell=cell), args.out.format(cell=cell)
            ports, found, caps = extract(gds, cell, args.schematic.format(cell=cell), rules)
            total = write(out, gds, cell, ports, found, caps)
            pairs = ", ".join(f"{a}-{b} {value / 1000:.1f}" for (a, b), value in sorted(caps.items()))
            print(f"{cell}: {len(found)} devices, {total:.1f} fF of wiring ({pairs}), written to {out}")
    except ExtractionError as error:
        print(f"pad_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
