# ----------------------------------------------------------------------------------------------
# make_s2p.py: fixed two-ports in wrs2p's Touchstone form
# ----------------------------------------------------------------------------------------------
from pathlib import Path

HERE    = Path(__file__).resolve().parent
# 0.1-20 GHz, 9 of the points in the band 5.15-5.85 GHz, 5.5 GHz among them
GHZ     = [0.1, 1, 2, 5, 5.15, 5.25, 5.35, 5.45, 5.5, 5.55, 5.65, 5.75, 5.85, 6, 10, 15, 20]
HEADER  = "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22"


def write(name, title, about, s11, s21, s12, s22):
    lines = [f"!Written by tests/cases/make_s2p.py: {about}", "!2-port S-parameter file",
             f"!Title: {title}", "# Hz S RI R 50", HEADER]
    for ghz in GHZ:
        parts = [x for s in (s11, s21, s12, s22) for x in (s.real, s.imag)]
        lines.append(f" {ghz * 1e9:e}" + "".join(f"  {x: e}" for x in parts))
    (HERE / name).write_text("\n".join(lines) + "\n")


write("stable.s2p", "stable two-port",
      "S11 = 0.3+0.4j, S21 = 3+4j, S12 = 0.02j, S22 = 0.1-0.2j; K = 3.7125, mu = 3.3333",
      0.3 + 0.4j, 3 + 4j, 0.02j, 0.1 - 0.2j)
write("potentially_unstable.s2p", "potentially unstable two-port",
      "S11 = 0.8, S21 = 2, S12 = 0.1, S22 = 0.6j; K = 0.6760, mu = 0.7679",
      0.8 + 0j, 2 + 0j, 0.1 + 0j, 0.6j)
