# ----------------------------------------------------------------------------------------------
# netlist.py: the stage's devices found in the extracted core
# ----------------------------------------------------------------------------------------------
import re
from dataclasses import dataclass

CORE        = "iguma_core"
PORTS       = ["IN", "EMIT", "T1", "T2", "RFOUT", "EN", "IREF", "BYP", "TRIG", "VDD", "GND"]
PROBES      = ["b", "qc", "g1", "vcas"]      # extra ports of the probed core: B, QC, M1's gate, VCAS
Q1_UNITS    = 11                             # npn13G2 Nx=5
M1_WIDTH    = 256e-6                         # m, all fingers


class NetlistError(Exception):
    """An extracted core whose stage cannot be found as drawn."""


@dataclass
class Core:
    head:   str          # the .subckt line
    body:   list         # every other line inside the subcircuit, the stage's devices left out
    q1:     list         # Q1's device lines
    m1:     list         # M1's finger lines
    gate:   str          # M1's gate net


def _value(text):
    """A SPICE number with its scale letter, such as 4u or 0.25u."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_core(text):
    """The extracted core split into the stage's devices (Q1, M1) and everything else."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {CORE} ")]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of {CORE}, one is expected")
    start = starts[0]
    ends = [i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"{CORE} has no .ends")
    head, inner = lines[start], lines[start + 1:ends[0]]
    if head.split()[2:] != PORTS:
        raise NetlistError(f"{CORE} ports {head.split()[2:]}, not {PORTS}")
    if any(line.startswith("+") for line in inner):
        raise NetlistError("continuation lines in the extracted core are not read")

    body, q1, m1, gates, width = [], [], [], set(), 0.0
    for line in inner:
        words = line.split()
        lowered = [w.lower() for w in words]
        # The base clamp is an npn13g2 on emit, emit and b: it is no Q1 unit and stays in the
        # body, with the wiring, in every variant of the core.
        if len(words) >= 6 and lowered[5] == "npn13g2" and lowered[1:4] == ["qc", "b", "emit"]:
            q1.append(line)
            if "nx=5" not in lowered:
                raise NetlistError(f"a Q1 unit not at Nx=5: {line}")
        elif len(words) >= 6 and lowered[5] == "sg13_lv_nmos" and {lowered[1], lowered[3]} == {"qc", "t1"}:
            m1.append(line)
            gates.add(lowered[2])
            for word in lowered[6:]:
                if word.startswith("w="):
                    width += _value(word[2:])
        else:
            body.append(line)

    if len(q1) != Q1_UNITS:
        raise NetlistError(f"{len(q1)} Q1 units between qc, b and EMIT; {Q1_UNITS} are drawn")
    if not m1 or abs(width - M1_WIDTH) > 1e-3 * M1_WIDTH:
        raise NetlistError(f"M1 fingers between qc and T1 add up to {width * 1e6:g} um, "
                           f"not {M1_WIDTH * 1e6:g} um")
    if len(gates) != 1:
        raise NetlistError(f"M1's fingers have gates on {sorted(gates)}, one net is expected")
    return Core(head, body, q1, m1, gates.pop())


def is_base_clamp(line):
    """The diode-connected npn13G2 from EMIT (collector and base) to B (emitter)."""
    words = [w.lower() for w in line.split()]
    return len(words) >= 6 and words[5] == "npn13g2" and words[1:4] == ["emit", "emit", "b"]


def isothermal(core):
    """The core with Q1 and the base clamp at selft=0.

    The clamp carries no current in operation, and the kit's npn13G2 self-heating stalls there:
    with it on, the two-way DC sweep at ff_hot stopped on a time step too small."""
    body = [line + " selft=0" if is_base_clamp(line) else line for line in core.body]
    return Core(core.head, body, [line + " selft=0" for line in core.q1], core.m1, core.gate)


# ---- variants of the core --------------------------------------------------------------------
def _probed_head(core, name):
    return f".subckt {name} {' '.join(PORTS)} b qc {core.gate} vcas"


def probed(core, name, keep_q1=True, keep_m1=True, extra=()):
    """The core with B, QC, M1's gate and VCAS as ports, Q1 or M1 optionally taken out."""
    lines = [_probed_head(core, name)]
    lines += core.body
    lines += core.q1 if keep_q1 else []
    lines += core.m1 if keep_m1 else []
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def with_model(core, name, instance):
    """The core with its ports as drawn and the stage's devices replaced by one model instance."""
    lines = [f".subckt {name} {' '.join(PORTS)}"] + core.body + [instance, f".ends {name}"]
    return "\n".join(lines) + "\n"
