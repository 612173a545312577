# ----------------------------------------------------------------------------------------------
# bypass_fit.py: where the bypass path ends, and its series capacitors
# ----------------------------------------------------------------------------------------------
# A design aid, not a bench. It simulates the packaged LNA with EN low and the bypass block taken
# out as a 5-port (RFIN, IN, RFOUT, T2, T1) at each corner of signoff/iguma.limits.toml, prints
# the impedances that a path from IN would see, and for each end the series capacitors that give
# the best worst case over the corners on a simple switch model. Its values seeded
# iguma_bypass.spice, which was then checked on the whole circuit in ngspice.
#
# Run from the project's root: python3 circuits/bypass_fit.py
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT      = Path(__file__).resolve().parent.parent
MODELS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PORTS     = ["rfin", "in", "rfout", "t2", "t1"]
BAND      = np.linspace(5.15e9, 5.85e9, 15)

# ---- switch model, sg13_lv_nmos at l = 0.13 um ----------------------------------------------------
# On-resistance with the gate at the corner's supply, from a one-device .op at 10 mV (6.3 ohm at
# 100 um, tt); junction and gate capacitance per um of width.
RON_UM    = {"tt": 630, "ss_cold": 700, "ss_hot": 790, "ff_cold": 530, "ff_hot": 620}   # ohm um
C_ON_UM   = 0.25e-15          # F/um, each side of an on device
C_OFF_UM  = 0.4e-15           # F/um, an off device with its gate behind a large resistor
C_CLAMP   = 5e-15             # F, a 10 um TRIG-gated clamp at A and at N
SERIES_UM = 80                # um, each series device
SHUNT_UM  = 40                # um


# ---- the off amplifier as a 5-port ---------------------------------------------------------------
def corners():
    limits = tomllib.loads((ROOT / "signoff" / "iguma.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def header(corner):
    passive = corner.get("res", "typ")
    lines = [f".lib {MODELS}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {MODELS}/models/cornerMOShv.lib mos_{corner['process']}",
             f".lib {MODELS}/models/cornerRES.lib res_{passive}",
             f".lib {MODELS}/models/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {MODELS}/models/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {MODELS}/models/cornerDIO.lib dio_{corner['process']}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def circuits_without_path(folder):
    """circuits/ copied into folder, the bypass block left out and IN, T2, T1 made ports."""
    for path in (ROOT / "circuits").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    core = (folder / "iguma_core.spice").read_text()
    core, found = re.subn(r"^Xby .*$", "* bypass block left out", core, flags=re.M)
    package = (folder / "iguma.spice").read_text()
    package, heads = re.subn(r"^\.subckt iguma RFIN RFOUT EN IREF BYP VDD GND$",
                             ".subckt iguma RFIN RFOUT EN IREF BYP VDD GND IN T2 T1", package, flags=re.M)
    if found != 1 or heads != 1:
        raise SystemExit("bypass_fit: circuits/ no longer look as this script expects")
    (folder / "iguma_core.spice").write_text(core)
    (folder / "iguma.spice").write_text(package)


def five_port(name, corner, folder):
    run = folder / name
    run.mkdir()
    (run / ".spiceinit").write_text(
        "set ng_nomodcheck\nset no_auto_gnd\n" +
        "".join(f"osdi {MODELS}/osdi/{lib}.osdi\n" for lib in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    ports = "".join(f"VP{k + 1} {net} 0 dc 0 ac {int(k == 0)} portnum {k + 1} z0 50\n"
                    for k, net in enumerate(PORTS))
    vectors = " ".join(f"S_{i}_{j}" for i in range(1, 6) for j in range(1, 6))
    (run / "run.sp").write_text(
        f"off amplifier as a 5-port\n{header(corner)}"
        f".include {folder / 'iguma.spice'}\n.include {ROOT / 'benches' / 'bench_iref.spice'}\n"
        "VDD vdd 0 {vdd}\nVEN en 0 0\nVBY byp 0 0\nXREF iref vdd bench_iref\n" + ports +
        "XDUT rfin rfout en iref byp vdd 0 in t2 t1 iguma\n.options method=gear reltol=1e-4\n"
        f".control\nset num_threads=1\nsp lin 15 5.15e9 5.85e9 0\nset wr_singlescale\n"
        f"wrdata s5.dat {vectors}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    if not (run / "s5.dat").is_file():
        raise SystemExit(f"bypass_fit: the 5-port run at {name} failed; see {run}")
    data = np.loadtxt(run / "s5.dat")
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(data), 5, 5)
    return np.array([(np.eye(5) - m) @ np.linalg.inv(np.eye(5) + m) / 50 for m in s])


# ---- the path on a switch model --------------------------------------------------------------------
def response(y_amp, corner_name, cap_scale, cb, co, end):
    """Worst S21, S11 and S22 in dB over the band of the amplifier with the path IN to end."""
    ron = RON_UM[corner_name]
    names = PORTS + ["a", "m", "n"]
    worst = [np.inf, -np.inf, -np.inf]
    for k, f in enumerate(BAND):
        w = 2 * np.pi * f
        y = np.zeros((8, 8), complex)
        y[:5, :5] = y_amp[k]

        def branch(a, b, value):
            i = names.index(a)
            y[i, i] += value
            if b is not None:
                j = names.index(b)
                y[j, j] += value
                y[i, j] -= value
                y[j, i] -= value

        branch("in", "a", 1j * w * cb * cap_scale)
        branch("a", "m", SERIES_UM / ron)
        branch("m", "n", SERIES_UM / ron)
        branch("n", end, 1j * w * co * cap_scale)
        branch("a", None, 1j * w * (C_ON_UM * SERIES_UM + C_CLAMP))
        branch("m", None, 1j * w * (2 * C_ON_UM * SERIES_UM + C_OFF_UM * SHUNT_UM))
        branch("n", None, 1j * w * (C_ON_UM * SERIES_UM + C_CLAMP))

        # RFIN and RFOUT remain ports; the other nodes are folded in
        ext, inner = [0, 2], [1, 3, 4, 5, 6, 7]
        yr = y[np.ix_(ext, ext)] - y[np.ix_(ext, inner)] @ np.linalg.solve(
            y[np.ix_(inner, inner)], y[np.ix_(inner, ext)])
        s = (np.eye(2) - 50 * yr) @ np.linalg.inv(np.eye(2) + 50 * yr)
        db = 20 * np.log10(np.abs(s))
        worst = [min(worst[0], db[1, 0]), max(worst[1], db[0, 0]), max(worst[2], db[1, 1])]
    return worst


def main():
    table = corners()
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(tmp)
        circuits_without_path(folder)
        with ThreadPoolExecutor(len(table)) as pool:
            ys = dict(zip(table, pool.map(lambda item: five_port(item[0], item[1], folder),
                                          table.items())))

    # impedances at 5.15, 5.5 and 5.85 GHz: IN towards the source, the ends towards the load
    print("off amplifier, EN low, RFIN and RFOUT in 50 ohm (ohm)")
    for name, y in ys.items():
        for k in (0, 7, 14):
            z = np.linalg.inv(y[k] + np.diag([1 / 50, 0, 1 / 50, 0, 0]))
            print(f"  {name:8s} {BAND[k] / 1e9:.2f} GHz  IN {z[1, 1]:.0f}  RFOUT {z[2, 2]:.0f}  "
                  f"T2 {z[3, 3]:.0f}  T1 {z[4, 4]:.0f}")

    # for each end the series capacitors with the best worst margin over the corners
    scale = {name: {"wcs": 1.1, "bcs": 0.9}.get(c.get("cap", "typ"), 1.0) for name, c in table.items()}
    print("path from IN, worst over the corners (dB): S21 least, S11 and S22 greatest")
    # The margin at T1 hardly moves with Cb; Cb is then held small, since in high gain the off
    # switch reaches IN through it.
    for end, cbs in (("rfout", np.arange(0.3, 1.65, 0.1)), ("t2", np.arange(0.3, 1.65, 0.1)),
                     ("t1", np.arange(0.3, 1.65, 0.1)), ("t1", [0.6])):
        best = None
        for cb in np.asarray(cbs) * 1e-12:
            for co in np.arange(0.3, 2.55, 0.05) * 1e-12:
                rows = [response(ys[name], name, scale[name], cb, co, end) for name in ys]
                s21, s11, s22 = min(r[0] for r in rows), max(r[1] for r in rows), max(r[2] for r in rows)
                margin = min(s21 + 8, -7 - s11, -7 - s22)
                if best is None or margin > best[0]:
                    best = (margin, s21, s11, s22, cb, co)
        _, s21, s11, s22, cb, co = best
        print(f"  end {end:5s}  Cb {cb * 1e12:.2f} pF  Co {co * 1e12:.2f} pF  "
              f"S21 {s21:.2f}  S11 {s11:.2f}  S22 {s22:.2f}")


if __name__ == "__main__":
    sys.exit(main())
