# ----------------------------------------------------------------------------------------------
# esd.py: the HBM record, its cases, peaks and table
# ----------------------------------------------------------------------------------------------
import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iguma.sweeps import grid

ROOT        = Path(__file__).resolve().parent.parent
DECK        = ROOT / "benches" / "esd" / "hbm.sp"
RUNS        = ROOT / "build" / "signoff" / "iguma_esd.sim.esd" / "spec" / "esd"
RESULTS     = "esd.csv"
RUN_NOTE    = "run.txt"
KIT_OSDI    = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PARALLEL    = 4            # cases at once, one ngspice thread each
MIN_ROWS    = 10000        # a 3 us run at steps of at most 0.2 ns has more than 15000
END         = 1e-9         # s, a peak this close to the run's end may still be rising
TAIL        = 100e-9       # s, Q1's reverse bias after this is the tail of the zap
TRIG_ON     = 0.6          # V over gndc, the rail clamp's trigger counted as on

# ---- zap -------------------------------------------------------------------------------------
ZAP_V       = 2000.0       # V on 100 pF
PINS        = {"RFIN": "rfin", "RFOUT": "rfout", "EN": "en", "IREF": "iref", "BYP": "byp",
               "VDD": "vdd", "GND": "gnd"}
ZAPPED      = ("RFIN", "RFOUT", "EN", "IREF", "BYP", "VDD")
POLARITIES  = (+1, -1)
VDD_STATES  = ("floating", "grounded")
PIN_PAIRS   = (("EN", "IREF"), ("BYP", "EN"), ("RFIN", "RFOUT"))
SETS        = {"package": "against the package ground, with the integrator's rail clamp",
               "alone":   "against the package ground, the IP alone",
               "pairs":   "pin to pin, the IP alone, every other pin open"}

# ---- limits ----------------------------------------------------------------------------------
# npn13G2: BVEBO 1.0 V minimum and 1.6 V target in the process specification (3.1), vbe_max 1.6 V
# in the model card. sg13_lv MOS: VGS_MAX, VGD_MAX and VGB_MAX 1.6 V in the model card, VGS at
# most 1.65 V in the specification (2.1, 2.2); the kit gives no transient oxide breakdown.
VBE_REVERSE_MAX = 1.6      # V
VBE_REVERSE_MIN = 1.0      # V, BVEBO's minimum, reported beside the limit
GATE_MAX        = 1.6      # V

# ---- probed nets -----------------------------------------------------------------------------
# Each net is tied to a top-level probe node p_NAME by a 0 V source in case.spice. Nets at the
# core's ports are found in the package's core instance, since pad cells move them. The others
# are the core's inner nets: xbi.g in the schematic, the label xbi_g in the extracted core, and
# the rail clamp's trigger in the package.
CORE_PORTS  = {"vddc": "VDD", "gndc": "GND", "emit": "EMIT", "t1": "T1", "enc": "EN",
               "irefc": "IREF", "bypc": "BYP"}
CORE_NETS   = {"b": "b", "qc": "qc", "g1": "xst.g1", "vcas": "vcas", "bq2": "xbi.bq2",
               "g": "xbi.g", "x": "xbi.x", "enb": "xbi.enb", "bypb": "bypb", "vc": "xbi.vc",
               "sg1": "sg1", "sg2": "sg2", "gs": "xby.gs", "a": "xby.a", "m": "xby.m",
               "n": "xby.n"}
PACKAGE_NETS = {"trig": "trig"}
PACKAGE     = ["RFIN", "RFOUT", "EN", "IREF", "BYP", "VDD", "GND"]
NET         = {name: f"p_{name}" for name in [*CORE_PORTS, *CORE_NETS, *PACKAGE_NETS]}
ZAP_CURRENT = "vzap#branch"
CLAMP       = "iguma_clamp"
WIRING      = "iguma_clamp_wiring"     # the clamp's extracted wiring, a wire load in the package
COLUMNS     = ["time", *PINS.values(), ZAP_CURRENT, *NET.values()]

# Each thin-oxide gate against its source, drain and bulk, where those differ from the gate
GATES = {
    "M1":  ("g1",    {"source": "qc", "drain": "t1", "bulk": "gndc"}),
    "M3":  ("irefc", {"drain": "g", "source and bulk": "gndc"}),
    "Mp1": ("g",     {"source and bulk": "vddc"}),
    "Mp3": ("g",     {"drain": "x", "source and bulk": "vddc"}),
    "Mip": ("enc",   {"drain": "enb", "source and bulk": "vddc"}),
    "Min": ("enc",   {"drain": "enb", "source and bulk": "gndc"}),
    "Msh": ("enb",   {"drain": "irefc", "source and bulk": "gndc"}),
    "Mbp": ("bypc",  {"drain": "bypb", "source and bulk": "vddc"}),
    "Mbn": ("bypc",  {"drain": "bypb", "source and bulk": "gndc"}),
    "Msb": ("bypc",  {"drain": "irefc", "source and bulk": "gndc"}),
    "Mpc": ("bypc",  {"drain": "vc", "source and bulk": "vddc"}),
    "Mnc": ("bypc",  {"drain": "vcas", "source and bulk": "gndc"}),
    "S1":  ("sg1",   {"drain": "a", "source": "m", "bulk": "gndc"}),
    "S2":  ("sg2",   {"drain": "n", "source": "m", "bulk": "gndc"}),
    "Sh":  ("gs",    {"drain": "m", "source and bulk": "gndc"}),
    "Ka":  ("trig",  {"drain": "a", "source and bulk": "gndc"}),
    "Kn":  ("trig",  {"drain": "n", "source and bulk": "gndc"}),
}
# Reverse base-emitter voltage, emitter less base
JUNCTIONS = {"Q1": ("emit", "b"), "Q2": ("gndc", "bq2")}
# Nets held against gndc: the control inputs behind their pads, and the core rail
AGAINST_GROUND = {"en_core": "enc", "iref_core": "irefc", "byp_core": "bypc", "rail": "vddc"}

FIELDS = ["set", "pin", "polarity", "reference", "vdd", "pad_v", "zap_a", "vbe_q1_v",
          "vbe_q1_tail_v", "vbe_q2_v", *[f"{name}_v" for name in AGAINST_GROUND], "rail_end_v",
          "trig_on_ns", *[f"gate_{name.lower()}_v" for name in GATES], "worst_gate",
          "worst_gate_v", "self_heating", "first_stop_ns", "at_end", "causes"]


class EsdError(Exception):
    """A case that did not run, or a waveform file that cannot be read."""


@dataclass(frozen=True)
class Case:
    pin:       str
    polarity:  int
    vdd:       str
    reference: str = "GND"
    group:     str = "package"

    @property
    def name(self):
        sign = "pos" if self.polarity > 0 else "neg"
        if self.group == "pairs":
            return f"{self.pin.lower()}_{sign}_to_{self.reference.lower()}"
        if self.group == "alone":
            return f"{self.pin.lower()}_{sign}_alone"
        return f"{self.pin.lower()}_{sign}_{self.vdd}"

    @property
    def integrator(self):
        return self.group == "package"

    @property
    def key(self):
        return (self.group, self.pin, "+" if self.polarity > 0 else "-", self.reference, self.vdd)

    @property
    def applies(self):
        """The VDD pin can't be zapped against ground while it is grounded."""
        return not (self.pin == "VDD" and self.vdd == "grounded")


def cases():
    package = [Case(pin, polarity, vdd)
               for pin in ZAPPED for polarity in POLARITIES for vdd in VDD_STATES]
    alone = [Case(pin, polarity, "floating", group="alone")
             for pin in ZAPPED for polarity in POLARITIES]
    pairs = [Case(pin, polarity, "floating", reference, "pairs")
             for pin, reference in PIN_PAIRS for polarity in POLARITIES]
    return package + alone + pairs


# ---- peaks -----------------------------------------------------------------------------------
def extreme(x):
    """The sample of largest magnitude, with its sign."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise EsdError("no finite samples to take a peak from")
    return float(x[np.argmax(np.abs(x))])


def peak(x):
    """The greatest sample."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise EsdError("no finite samples to take a peak from")
    return float(np.max(x))


def gate_peak(waves, device):
    """(volts, terminal, time index): the greatest |V(gate) - V(terminal)| of one device."""
    gate, terminals = GATES[device]
    best = None
    for terminal, net in terminals.items():
        across = np.abs(waves[NET[gate]] - waves[NET[net]])
        k = int(np.argmax(across))
        if best is None or across[k] > best[0]:
            best = (float(across[k]), terminal, k)
    return best


def figures(waves, case):
    """The peaks of one case, and the cause of each figure past its limit. A peak in the last
    nanosecond of the run may still be rising: if over half its limit, it is named in at_end."""
    t = waves["time"]
    ground = waves[NET["gndc"]]
    row = {"set": case.group, "pin": case.pin, "polarity": "+" if case.polarity > 0 else "-",
           "reference": case.reference, "vdd": case.vdd,
           "pad_v": extreme(waves[PINS[case.pin]] - waves[PINS[case.reference]]),
           "zap_a": extreme(waves[ZAP_CURRENT])}
    causes, at_end = [], []

    def when(k):
        return f"at {t[k] * 1e9:.1f} ns" + (", the end of the run" if t[k] > t[-1] - END else "")

    def rail(k):
        return waves[NET["vddc"]][k] - ground[k]

    for device, (emitter, base) in JUNCTIONS.items():
        reverse = waves[NET[emitter]] - waves[NET[base]]
        value, k = peak(reverse), int(np.argmax(reverse))
        row[f"vbe_{device.lower()}_v"] = value
        if t[k] > t[-1] - END and value > VBE_REVERSE_MAX / 2:
            at_end.append(f"{device} reverse base-emitter")
        if value > VBE_REVERSE_MAX:
            causes.append(f"{device} reverse base-emitter {value:.2f} V {when(k)}: emitter "
                          f"{waves[NET[emitter]][k]:+.2f} V, base {waves[NET[base]][k]:+.2f} V")
    emitter, base = JUNCTIONS["Q1"]
    tail = t >= TAIL
    row["vbe_q1_tail_v"] = peak((waves[NET[emitter]] - waves[NET[base]])[tail])

    for name, net in AGAINST_GROUND.items():
        across = waves[NET[net]] - ground
        value, k = extreme(across), int(np.argmax(np.abs(across)))
        row[f"{name}_v"] = value
        if t[k] > t[-1] - END and abs(value) > GATE_MAX / 2:
            at_end.append(f"{net} against gndc")
        if abs(value) > GATE_MAX:
            causes.append(f"{net} against gndc {value:+.2f} V {when(k)}: zap "
                          f"{waves[ZAP_CURRENT][k]:+.3f} A")
    row["rail_end_v"] = float(rail(-1))
    if abs(row["rail_end_v"]) > GATE_MAX:
        causes.append(f"core rail {row['rail_end_v']:+.2f} V at the end of the run")
    on = np.flatnonzero(waves[NET["trig"]] - ground > TRIG_ON)
    row["trig_on_ns"] = float(t[on[-1]] * 1e9) if on.size else 0.0

    worst = None
    for device in GATES:
        value, terminal, k = gate_peak(waves, device)
        row[f"gate_{device.lower()}_v"] = value
        if worst is None or value > worst[1]:
            worst = (device, value)
        if t[k] > t[-1] - END and value > GATE_MAX / 2:
            at_end.append(f"{device} gate")
        if value > GATE_MAX:
            gate, terminals = GATES[device]
            net = terminals[terminal]
            causes.append(f"{device} gate to {terminal} {value:.2f} V {when(k)}: "
                          f"gate ({gate}) {waves[NET[gate]][k]:+.2f} V, {net} "
                          f"{waves[NET[net]][k]:+.2f} V, core rail {rail(k):+.2f} V, "
                          f"zap {waves[ZAP_CURRENT][k]:+.3f} A")
    row["worst_gate"], row["worst_gate_v"] = worst
    row["at_end"] = "; ".join(at_end)
    row["causes"] = "; ".join(causes)
    return row


def passes(row):
    return (max(float(row["vbe_q1_v"]), float(row["vbe_q2_v"])) <= VBE_REVERSE_MAX
            and float(row["worst_gate_v"]) <= GATE_MAX
            and all(abs(float(row[f"{name}_v"])) <= GATE_MAX
                    for name in [*AGAINST_GROUND, "rail_end"]))


# ---- waveform file ---------------------------------------------------------------------------
def read_waves(path, names=COLUMNS, min_rows=MIN_ROWS):
    """A wrdata file (wr_singlescale, wr_vecnames) as arrays by name; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise EsdError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise EsdError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise EsdError(f"{path}: header lacks {', '.join(missing)}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise EsdError(f"{path}:{n}: {len(fields)} fields where {len(header)} are expected")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise EsdError(f"{path}:{n}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < min_rows:
        raise EsdError(f"{path}: {len(rows)} rows, at least {min_rows} are expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EsdError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, header.index("time")]) <= 0):
        raise EsdError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in names}


# ---- cases -----------------------------------------------------------------------------------
def package(cells_text):
    """circuits/iguma.spice with absolute includes, less the cells that signoff supplies."""
    circuits = ROOT / "circuits"
    supplied = {m.group(1).lower()
                for m in re.finditer(r"^\.subckt\s+(\S+)", cells_text, re.M | re.I)}
    text = (circuits / "iguma.spice").read_text()

    def include(match):
        name = match.group(1)
        stem = Path(name).stem.lower()
        if stem in supplied:
            return f"* {name} from signoff"
        if stem == WIRING and CLAMP in supplied:
            return (f"* {name} left out: the extracted clamp carries its own wiring\n"
                    f".subckt {WIRING} VDD GND TRIG\n.ends {WIRING}")
        return f".include {circuits / name}"

    return re.sub(r"^\.include\s+(\S+)\s*$", include, text, flags=re.M)


def subckt_ports(text, name):
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise EsdError(f"{len(found)} definitions of {name}, one is expected")
    return found[0].split()


def core_view(cells_text):
    """'schematic' or 'extracted', the latter checked for every inner net that the probes name."""
    if re.search(r"^\.subckt\s+iguma_stage\b", cells_text, re.M | re.I):
        return "schematic"
    body = re.search(r"^\.subckt\s+iguma_core\s.*?^\.ends", cells_text, re.M | re.I | re.S)
    if not body:
        raise EsdError("signoff's netlist holds no iguma_core")
    nets = {word.lower() for line in body.group(0).splitlines() if not line.startswith("*")
            for word in line.split()}
    missing = [path.replace(".", "_") for path in CORE_NETS.values()
               if path.replace(".", "_") not in nets]
    if missing:
        raise EsdError(f"the extracted core has no net {', '.join(missing)}; label it, or run "
                       "with --schematic")
    return "extracted"


def cell_views(cells_text):
    """Each cell that signoff supplies, with how it was extracted, as its netlist's notes say."""
    views = {}
    for m in re.finditer(r"^\*\s+(iguma_\w+)(?:,\s+(extracted by .+?))?\s*$", cells_text, re.M):
        if m.group(2) or m.group(1) not in views:
            views[m.group(1)] = m.group(2) or "schematic"
    if not views:
        raise EsdError("signoff's netlist names none of its cells")
    return ", ".join(f"{name} ({view})" for name, view in views.items())


def probes(package_text, cells_text):
    """0 V sources that tie each probed net to its node p_NAME."""
    if [p.upper() for p in subckt_ports(package_text, "iguma")] != PACKAGE:
        raise EsdError(f"the package's ports are not {' '.join(PACKAGE)}")
    core_ports = [p.upper() for p in subckt_ports(cells_text, "iguma_core")]
    body = re.search(r"^\.subckt\s+iguma\s.*?^\.ends", package_text, re.M | re.I | re.S).group(0)
    instances = [line.split() for line in body.splitlines()
                 if line[:1].lower() == "x" and line.split()[-1].lower() == "iguma_core"]
    if len(instances) != 1 or len(instances[0]) != len(core_ports) + 2:
        raise EsdError("the package does not hold one iguma_core instance with its ports")
    instance, nets = instances[0][0].lower(), instances[0][1:-1]
    flat = core_view(cells_text) == "extracted"

    def top(net):
        if net.upper() in PACKAGE:
            return PINS[net.upper()]
        return f"xdut.{net.lower()}"

    lines = ["* probes"]
    for name, port in CORE_PORTS.items():
        lines.append(f"VP_{name:6s} {NET[name]:8s} {top(nets[core_ports.index(port)])}  0")
    for name, path in CORE_NETS.items():
        inner = path.replace(".", "_") if flat else path
        lines.append(f"VP_{name:6s} {NET[name]:8s} xdut.{instance}.{inner}  0")
    words = {word.lower() for line in body.splitlines() if not line.startswith("*")
             for word in line.split()}
    for name, net in PACKAGE_NETS.items():
        if net not in words:
            raise EsdError(f"the package has no net {net}")
        lines.append(f"VP_{name:6s} {NET[name]:8s} xdut.{net}  0")
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set no_auto_gnd"]
    for name in KIT_OSDI:
        if not (kit / name).is_file():
            raise EsdError(f"{kit / name}: the kit's compiled model is missing")
        lines.append(f"osdi {kit / name}")
    return "\n".join(lines) + "\n"


def case_netlist(case, probe_lines):
    """The zap into its pin, the reference pin at node 0, and the integrator's clamp where the
    case has it. Pins that are neither stay open."""
    lines = [f"* generated by iguma/esd.py: {case.pin} at {case.polarity * ZAP_V / 1e3:+g} kV "
             f"against {case.reference}, VDD {case.vdd}, "
             + ("the integrator's rail clamp in place" if case.integrator else "the IP alone"),
             f".param vzap={case.polarity * ZAP_V:g}",
             f"VZAP    zap    {PINS[case.pin]}    0",
             f"VREF    {PINS[case.reference]}    0    0"]
    if case.vdd == "grounded":
        lines.append("VVDD    vdd    0    0")
    if case.integrator:
        lines.append("DCLAMP  gnd    vdd    integrator_clamp")
    return "\n".join(lines) + "\n" + probe_lines


def without_self_heating(cells_text):
    """Every npn13G2 instance with selft=0."""
    text, count = re.subn(r"^(X\S*(?:\s+\S+){4}\s+npn13G2\b.*?)\s*$", r"\1 selft=0", cells_text,
                          flags=re.M | re.I)
    if count == 0:
        raise EsdError("no npn13G2 instance found in the core to turn self-heating off")
    return ("* generated by iguma/esd.py: selft=0 on every npn13G2, because the run with the\n"
            "* kit's self-heating stopped on a step too small\n" + text)


def simulate(folder, case, files, probe_lines):
    """None when ngspice ran to the end, else the first line that says why it did not."""
    for name, text in {**files, "case.spice": case_netlist(case, probe_lines),
                       "hbm.sp": DECK.read_text()}.items():
        (folder / name).write_text(text)
    with open(folder / "hbm.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "hbm.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    log = (folder / "hbm.log").read_text(errors="replace")
    # ngspice ends every batch run of a .control deck with "Error: incomplete or empty netlist"
    problem = r"timestep too small|aborted|no such vector|\berror\b(?!: incomplete)"
    bad = [line.strip() for line in log.splitlines() if re.search(problem, line, re.I)]
    if result.returncode != 0 and not bad:
        bad = [f"ngspice exit {result.returncode}"]
    return bad[0] if bad else None


def run_case(folder, case, files, probe_lines):
    """The case's figures. A run that stops on a step too small is run again with the npn13G2
    self-heating off, and says so; any other failure, or a second stop, fails the case."""
    folder.mkdir(parents=True, exist_ok=True)
    why = simulate(folder, case, files, probe_lines)
    self_heating, first_stop = "on", ""
    if why and re.search(r"timestep too small", why, re.I):
        stop = re.search(r"time = ([-+0-9.eE]+)", why)
        first_stop = f"{float(stop.group(1)) * 1e9:.1f}" if stop else "?"
        (folder / "hbm.log").rename(folder / "hbm_self_heating.log")
        files = {**files, "cells.spice": without_self_heating(files["cells.spice"])}
        self_heating = "off"
        why = simulate(folder, case, files, probe_lines)
    if why:
        raise EsdError(f"{case.name}: {why}; see {folder / 'hbm.log'}")
    row = figures(read_waves(folder / "hbm.dat"), case)
    row["self_heating"], row["first_stop_ns"] = self_heating, first_stop
    return row


def checkout_state():
    """The commit, and every path that differs from it but the record's own table."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    if not head:
        raise EsdError("not a git checkout: the record cannot name its commit")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                            capture_output=True, text=True).stdout
    changed = sorted(line[3:].strip() for line in status.splitlines() if line.strip())
    return head, [path for path in changed if path != "doc/esd.rst"]


def record(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    view = core_view(cells)
    views = cell_views(cells)
    head, changed = checkout_state()
    files = {"header.spice": header, "cells.spice": cells, "package.spice": package(cells),
             ".spiceinit": spiceinit()}
    probe_lines = probes(files["package.spice"], cells)

    start = time.monotonic()
    todo = [case for case in cases() if case.applies]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {case: pool.submit(run_case, folder / case.name, case, files, probe_lines)
                   for case in todo}
    rows, failed = [], []
    for case, future in futures.items():
        try:
            rows.append(future.result())
        except EsdError as e:
            failed.append(str(e))
    seconds = time.monotonic() - start

    with open(folder / RESULTS, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{v:.4f}" if isinstance(v, float) else v for k, v in row.items()})
    note = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "core": view, "cells": views,
            "commit": head, "changed": " ".join(changed), "cases": str(len(todo)),
            "failed": str(len(failed)), "seconds": f"{seconds:.0f}", "parallel": str(PARALLEL)}
    (folder / RUN_NOTE).write_text("".join(f"{k} = {v}\n" for k, v in note.items()))
    if failed:
        raise EsdError(f"{len(failed)} of {len(todo)} cases failed: " + " | ".join(failed))
    return rows


# ---- table -----------------------------------------------------------------------------------
def read_note(path):
    path = Path(path)
    if not path.is_file():
        raise EsdError(f"{path}: no such file; run make esd")
    note = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        key, sep, value = line.partition(" = ")
        if not sep:
            raise EsdError(f"{path}:{n}: not a 'key = value' line")
        note[key.strip()] = value.strip()
    needed = ["corner", "core", "cells", "commit", "changed", "cases", "failed", "seconds",
              "parallel"]
    if [k for k in needed if k not in note]:
        raise EsdError(f"{path}: lacks {', '.join(k for k in needed if k not in note)}")
    if note["failed"] != "0":
        raise EsdError(f"{path}: {note['failed']} cases failed; the record is incomplete")
    return note


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise EsdError(f"{path}: no such file; run make esd")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != FIELDS:
            raise EsdError(f"{path}: header is not {','.join(FIELDS)}")
        rows = list(reader)
    numeric = [name for name in FIELDS if name.endswith(("_v", "_a", "_ns")) and name != "first_stop_ns"]
    for n, row in enumerate(rows, start=2):
        try:
            values = [float(row[name]) for name in numeric]
        except (TypeError, ValueError):
            raise EsdError(f"{path}:{n}: a figure is not a number") from None
        if not np.all(np.isfinite(values)):
            raise EsdError(f"{path}:{n}: a figure is not finite")
        if row["self_heating"] not in ("on", "off") or row["worst_gate"] not in GATES:
            raise EsdError(f"{path}:{n}: unknown self-heating state or device")
    found = {case_key(row) for row in rows}
    wanted = {c.key for c in cases() if c.applies}
    if found != wanted:
        raise EsdError(f"{path}: {len(wanted - found)} cases missing, "
                       f"{len(found - wanted)} unknown")
    return rows


NET_NAMES = [
    ("vddc, gndc", "the core's supply and ground, behind the bond wires; core rail is vddc - gndc"),
    ("emit, b", "Q1's emitter and base"),
    ("bq2", "Q2's base (its emitter is gndc)"),
    ("g1, qc, t1", "M1's gate, source and drain"),
    ("enc, irefc", "the core's EN and IREF nets, behind any pad cell"),
    ("g, x", "M3's drain with the gates of Mp1 and Mp3, and Mp3's drain"),
    ("enb", "the enable inverter's output, Msh's gate"),
    ("bypc, bypb", "the core's BYP net behind its pad cell, and the mode inverter's output"),
    ("vcas, vc", "M1's gate feed, and the node between Mpc and Rc"),
    ("a, m, n", "the bypass switch's nodes: Cb's bottom plate, the middle, Co's bottom plate"),
    ("sg1, sg2, gs", "the gates of the series devices S1, S2 and the shunt device Sh"),
    ("trig", "the rail clamp's trigger, also the gate of the switch's clamps Ka and Kn"),
]


def case_key(row):
    return row["set"], row["pin"], row["polarity"], row["reference"], row["vdd"]


def case_title(row):
    if row["set"] == "pairs":
        return f"{row['pin']} {row['polarity']}2 kV against {row['reference']}, the IP alone"
    if row["set"] == "alone":
        return f"{row['pin']} {row['polarity']}2 kV, VDD {row['vdd']}, the IP alone"
    return f"{row['pin']} {row['polarity']}2 kV, VDD {row['vdd']}"


def verdict(row):
    return ("pass" if passes(row) else "miss") + ("" if row["self_heating"] == "on" else " (1)")


def table(rows, note):
    order = {c.key: i for i, c in enumerate(cases())}
    rows = sorted(rows, key=lambda r: order[case_key(r)])
    by_case = {case_key(r): r for r in rows}
    misses = [r for r in rows if not passes(r)]
    cooled = [r for r in rows if r["self_heating"] == "off"]
    open_ended = [r for r in rows if r["at_end"]]
    between = [r for r in rows if passes(r)
               and max(float(r["vbe_q1_v"]), float(r["vbe_q2_v"])) > VBE_REVERSE_MIN]
    changed = (f" with uncommitted changes in {', '.join(note['changed'].split())}"
               if note["changed"] else "")
    flag = " --schematic" if note["core"] == "schematic" else ""

    # ---- run, zap and limits
    out = [".. Generated by `make esd` (iguma/esd.py) from its runs; do not edit by hand.", "",
           "HBM record", "==========", "",
           "1. Run", "------", "",
           f"Commit {note['commit']}{changed}. The record was run by ``signoff sim "
           f"sweeps/iguma_esd.toml esd --corner {note['corner']} --samples 0{flag}``. Only "
           f"corner {note['corner']} is run, which is enough to show the protection's current "
           f"paths. The cells from signoff are {note['cells']}; the rest of the package, its "
           f"coils, bond wires and rail runs, is circuits/iguma.spice. {note['cases']} cases "
           f"ran, {note['parallel']} at once with one ngspice thread each, in "
           f"{note['seconds']} s.", "",
           "2. Zap", "------", "",
           "Each zap comes from the standard HBM network of benches/esd/hbm.sp: 100 pF charged "
           "to +2 kV or -2 kV, with 7.5 uH and 1.5 kohm in series, and the relay closed at "
           "t = 0. The current rises in about 10 ns and decays with a 150 ns time constant. "
           "Into a clamped pin the 7.5 uH holds the peak near 1.2 A, under the 1.33 A of 2 kV "
           "over 1.5 kohm. The transient runs for 3 us with steps of at most 0.2 ns, every "
           "device unpowered at its start, so that the rail clamp's release and the tail of the "
           "HBM capacitor's charge lie inside the window. The cases fall in three sets:", "",
           f"- Package: each pin {SETS['package']}. The integrator's clamp is a bench element "
           "between the VDD pin and the package ground. It breaks down at 1.5 V with 1 ohm of "
           "on-resistance, and conducts forward from ground as a body diode does. VDD is either "
           "open or tied to the package ground. The VDD pin itself is zapped with VDD open only, "
           "because a grounded VDD pin takes no zap.",
           f"- IP alone: each pin against the package ground with VDD open and no integrator's "
           "clamp, so that the IP's own rail clamp carries every positive zap.",
           "- Pin pairs: EN against IREF, BYP against EN and RFIN against RFOUT, the second pin at "
           "the network's "
           "return, the package ground and VDD open, no integrator's clamp.", "",
           "The other pins are open in every case.", "",
           "3. Limits", "---------", "",
           "The limits are the kit's stated figures, listed below. The kit documents no transient "
           "breakdown of the thin gate oxide, so the thin-oxide limit is its stated maximum, and "
           "a figure over it is a miss but not a proven breakdown. The control nets behind the "
           "pads (enc, irefc, bypc) and the core rail (vddc) are held to the thin-oxide limit "
           "against gndc, because each sits across a thin gate (Min, M3, Mbn, and M1 and the "
           "bias pmos).", ""]
    out += grid(("figure", "limit", "source"), [
        ("npn13G2 reverse base-emitter", f"{VBE_REVERSE_MAX:g} V",
         "SG13G2 Process Specification Rev. 1.2, section 3.1 (npn13g2): NPN13G2_BVEBO 1.0 V "
         "minimum, 1.6 V target; sg13g2_hbt_mod.lib, npn13G2 model: vbe_max = 1.6"),
        ("sg13_lv thin-oxide gate", f"{GATE_MAX:g} V",
         "sg13g2_moslv_parm.lib, sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp: VGS_MAX, VGD_MAX "
         "and VGB_MAX = 1.6; SG13G2 Process Specification Rev. 1.2, sections 2.1 and 2.2: VGS "
         "at most 1.65 V")])

    # ---- results
    out += ["", "4. Results", "----------", "",
            "The tables give each case's peaks. The pad voltage is the zapped pin's against the "
            "network's return, with its sign. A reverse base-emitter voltage is the emitter's "
            "less the base's, so a figure at or below zero means that the junction was never "
            "reverse biased; Q1's is also given after the first 100 ns, the tail of the zap. "
            "EN core, IREF core, BYP core and the rail are enc, irefc, bypc and vddc against gndc, "
            "each at its "
            "peak of either sign, and the rail also at the end of the run. TRIG on is the last "
            f"time at which the rail clamp's trigger stood over {TRIG_ON:g} V against gndc. The "
            "gate figure is the largest magnitude of V(gate) - V(terminal) for any thin-oxide "
            f"device ({', '.join(GATES)}) against its source, drain or bulk.", ""]
    for group, title in (("package", "Package"), ("alone", "IP alone"), ("pairs", "Pin pairs")):
        body = []
        for c in (c for c in cases() if c.group == group):
            against = c.reference if group == "pairs" else c.vdd
            if not c.applies:
                body.append((c.pin, "+" if c.polarity > 0 else "-", against, "not run",
                             *[""] * 11))
                continue
            r = by_case[c.key]
            body.append((r["pin"], r["polarity"], against, f"{float(r['pad_v']):+.2f}",
                         f"{float(r['vbe_q1_v']):+.2f}", f"{float(r['vbe_q1_tail_v']):+.2f}",
                         f"{float(r['vbe_q2_v']):+.2f}", f"{float(r['en_core_v']):+.2f}",
                         f"{float(r['iref_core_v']):+.2f}", f"{float(r['byp_core_v']):+.2f}",
                         f"{float(r['rail_v']):+.2f}",
                         f"{float(r['rail_end_v']):+.3f}", f"{float(r['trig_on_ns']):.0f}",
                         f"{float(r['worst_gate_v']):.2f} {r['worst_gate']}", verdict(r)))
        out += ["", f"{title}: {SETS[group]}.", ""]
        out += grid(("pin", "zap", "against" if group == "pairs" else "VDD", "pad (V)",
                     "Q1 rev. Vbe (V)", "Q1 tail (V)", "Q2 rev. Vbe (V)", "EN core (V)",
                     "IREF core (V)", "BYP core (V)", "rail (V)", "rail at end (V)", "TRIG on (ns)",
                     "worst gate (V)", "verdict"), body)
    if cooled:
        stops = ", ".join(sorted({f"{r['first_stop_ns']} ns" for r in cooled}))
        out += ["", f"(1) The run with the kit's npn13G2 self-heating stopped on a step too small "
                f"(at {stops}) as a transistor's thermal node ran away; the figures are from the "
                f"same case with self-heating off."]

    out += ["", "The worst figure of each thin-oxide device follows, with each case's peak zap "
            "current.", ""]
    body = [(r["set"], r["pin"], r["polarity"],
             r["reference"] if r["set"] == "pairs" else r["vdd"], f"{float(r['zap_a']):+.3f}",
             *[f"{float(r[f'gate_{d.lower()}_v']):.2f}" for d in GATES]) for r in rows]
    out += grid(("set", "pin", "zap", "VDD or pin", "peak zap (A)", *[f"{d} (V)" for d in GATES]),
                body)

    # ---- misses
    out += ["", "5. Misses", "---------", ""]
    if not misses:
        out += ["Every case passes."]
    else:
        out += [f"{len(misses)} of {len(rows)} cases miss. Each figure past its limit is listed "
                "below with the time of its peak and the nets that set it, named as follows.", ""]
        out += grid(("net", "meaning"), NET_NAMES)
        for r in misses:
            out += ["", f"- {case_title(r)}:", ""]
            out += [f"  - {cause}." for cause in r["causes"].split("; ")]
    if open_ended:
        out += ["", "These figures, each over half its limit, peak in the last nanosecond of the "
                "run and may still be rising, so they are lower bounds:", ""]
        out += [f"- {case_title(r)}: {r['at_end']}." for r in open_ended]
    if between:
        out += ["", f"These cases pass, but reverse-bias a base-emitter junction past the "
                f"{VBE_REVERSE_MIN:g} V minimum BVEBO of the specification:", ""]
        out += [f"- {case_title(r)}: Q1 {float(r['vbe_q1_v']):.2f} V, "
                f"Q2 {float(r['vbe_q2_v']):.2f} V." for r in between]
    return "\n".join(out) + "\n"


# ---- command ---------------------------------------------------------------------------------
def print_rows(rows):
    for row in rows:
        name = Case(row["pin"], +1 if row["polarity"] == "+" else -1, row["vdd"],
                    row["reference"], row["set"]).name
        for figure in ("pad_v", "vbe_q1_v", "vbe_q2_v", "rail_v", "worst_gate_v"):
            print(f"{name}_{figure} = {float(row[figure])!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguma.esd",
                                     description="The HBM record: run its cases under signoff, "
                                                 "or print its table as RST.")
    parser.add_argument("mode", choices=("run", "table"))
    parser.add_argument("--runs", default=str(RUNS / "tt"),
                        help="the run folder that table reads (default: the tt run of make esd)")
    args = parser.parse_args(argv)
    try:
        if args.mode == "run":
            missing = [n for n in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
                       if not os.environ.get(n)]
            if missing:
                raise EsdError(f"{', '.join(missing)} not set; the record runs under signoff")
            print_rows(record(Path(os.environ["SIGNOFF_DIR"])))
        else:
            folder = Path(args.runs)
            sys.stdout.write(table(read_results(folder / RESULTS), read_note(folder / RUN_NOTE)))
    except EsdError as e:
        print(f"iguma.esd: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
