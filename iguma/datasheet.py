# ----------------------------------------------------------------------------------------------
# datasheet.py: the datasheet's curves and summary at five corners
# ----------------------------------------------------------------------------------------------
import argparse
import csv
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from iguma.sweeps import grid
from iguma.measure import (BAND, F_SPOTS, STABILITY, MeasureError, band_figures, db20,
                           iip3_figures, iip3_sides, mu, noise_factor, noise_figure_db, read_noise,
                           read_touchstone, rollett_k, spot_figures, stability_figures)

# ---- corners, runs and files -----------------------------------------------------------------
ROOT            = Path(__file__).resolve().parents[1]
CONFIG          = "signoff/iguma.toml"
RUNS            = ROOT / "build" / "signoff"
OUT             = ROOT / "build" / "datasheet"
DOC             = ROOT / "doc"
CORNERS         = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ENABLE_CORNERS  = ("tt", "ss_cold")                  # typical, and the slowest start-up
RUN_TIMEOUT     = 1800                               # s, one bench at one corner
ENABLE_FIGURES  = ("settle_us", "power_mw", "ic_q1_ma")
STEP_FIGURES    = ("to_gain_us", "to_bypass_us", "step_us")

# what each bench leaves in its run folder, and the copy kept per corner
KEPT = {
    "sparam": {"sparam.s2p": "iguma_{}.s2p"},
    "noise":  {"noise.dat":  "noise_{}.dat"},
    "enable": {"enable.dat": "enable_{}.dat", "run.log": "enable_{}.log"},
    "sparam_bypass": {"sparam.s2p": "bypass_{}.s2p"},
    "step":   {"step.dat": "step_{}.dat", "run.log": "step_{}.log"},
}

# ---- plots -----------------------------------------------------------------------------------
SOURCE          = "extracted core"
SIZE            = (6.4, 4.2)                         # in
DPI             = 100
PNG_MAX         = 150e3                              # bytes
SPAN_SPARAM     = (1e9, 12e9)                        # Hz
SPAN_ENABLE     = (0.0, 1.0e-6)                      # s
T_EN            = 0.1e-6                             # s, EN's rising edge in benches/enable.sp
BYP_EDGES       = (0.1e-6, 2.1e-6)                   # s, BYP's fall and rise in benches/step.sp
SPAN_STEP       = 0.6e-6                             # s, shown after each edge
BAND_SHADE      = "0.88"
COLOURS = {
    "tt":       "black",
    "ss_cold":  "tab:blue",
    "ss_hot":   "tab:red",
    "ff_cold":  "tab:green",
    "ff_hot":   "tab:orange",
}

# ---- two-tone --------------------------------------------------------------------------------
TWOTONE_COLUMNS = ("pin_dbm", "fund_low_dbm", "fund_high_dbm", "im3_low_dbm", "im3_high_dbm")
SLOPE_TOL       = {"fund": 0.1, "im3": 0.3}          # dB/dB, about 1 and 3

# ---- summary ---------------------------------------------------------------------------------
# name, heading, unit, format
SUMMARY = [
    ("s21_min_db",   "S21 min",  "dB", "{:8.2f}"),
    ("s21_max_db",   "S21 max",  "dB", "{:8.2f}"),
    ("s11_max_db",   "S11 max",  "dB", "{:8.2f}"),
    ("s22_max_db",   "S22 max",  "dB", "{:8.2f}"),
    ("nf_max_db",    "NF max",   "dB", "{:8.2f}"),
    ("k_min",        "K min",    "",   "{:8.3f}"),
    ("mu_min",       "mu min",   "",   "{:8.3f}"),
    ("s21_0p9_db",   "S21 0.9G", "dB", "{:8.2f}"),
    ("s21_2p44_db",  "S21 2.4G", "dB", "{:8.2f}"),
    ("settle_us",    "settle",   "us", "{:8.3f}"),
    ("power_mw",     "power",    "mW", "{:8.2f}"),
    ("ic_q1_ma",     "Ic Q1",    "mA", "{:8.3f}"),
]


class RunError(Exception):
    """A bench that did not run to the end, or left no output."""


# ---- runs ------------------------------------------------------------------------------------
def simulate(bench, corner):
    """One bench at one corner through signoff sim; keeps its outputs in OUT."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    shown = " ".join(command)
    for name in KEPT[bench].values():
        (OUT / name.format(corner)).unlink(missing_ok=True)

    start = time.time()
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH, so the benches cannot run") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{shown}: no end after {RUN_TIMEOUT} s") from None
    wall = time.time() - start

    # signoff sim exits 1 for a missed row as well as for a failed run. A missed row still has
    # its curves, so it is named and kept; anything else stops the datasheet.
    lines = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    rows = [line for line in lines if line.startswith("row ")]
    missed = [line for line in rows if ", missed: " in line]
    judged = bool(rows) and all(", met: " in line or ", missed: " in line for line in rows)
    if run.returncode != 0 and not (run.returncode == 1 and judged and missed):
        reason = next((line for line in lines if "error" in line.lower() or "not measured" in line),
                      lines[-1] if lines else "no output")
        raise RunError(f"{shown} exited {run.returncode}: {reason}")

    # signoff empties the run folder before each run: copy now
    folder = RUNS / f"{Path(CONFIG).stem}.sim.{bench}" / "spec" / bench / corner
    for name, kept in KEPT[bench].items():
        source = folder / name
        if not source.is_file():
            raise RunError(f"{shown}: {where(source)} is missing after the run")
        if source.stat().st_mtime < start - 2:
            raise RunError(f"{shown}: {where(source)} is older than the run")
        shutil.copyfile(source, OUT / kept.format(corner))

    print(f"{bench:7s}{corner:9s}{wall:6.1f} s")
    for line in missed:
        print(f"  {line}")


# ---- reading ---------------------------------------------------------------------------------
def where(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_columns(path, names):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames), found by header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{where(path)}: no such file")
    with path.open(encoding="utf-8") as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{where(path)}: not a table of numbers: {e}") from None
    for name in names:
        if header.count(name) != 1:
            raise MeasureError(f"{where(path)}: header {' '.join(header)!r} does not "
                               f"name one column {name!r}")
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{where(path)}: {data.shape[0]} rows of {len(header)} "
                           f"finite numbers expected")
    return {name: data[:, header.index(name)] for name in names}


def read_printed(path, names):
    """Figures that a deck printed as 'name = number', as signoff reads them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{where(path)}: no such file")
    printed = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*) = (\S+)\s*", line)
        if match:
            printed[match[1]] = match[2]
    figures = {}
    for name in names:
        try:
            figures[name] = float(printed[name])
        except (KeyError, ValueError):
            raise MeasureError(f"{where(path)}: no figure {name}") from None
    return figures


def load(corners):
    """Every kept output, read and checked, with the summary's figures per corner."""
    data, summary = {}, {}
    for corner in corners:
        ntwk = read_touchstone(OUT / f"iguma_{corner}.s2p")
        freq, on, hmag = read_noise(OUT / f"noise_{corner}.dat")
        data[corner] = {"f": ntwk.f, "s": ntwk.s, "noise_f": freq,
                        "nf_db": 10 * np.log10(noise_factor(on, hmag))}
        summary[corner] = {**band_figures(ntwk), **spot_figures(ntwk), **stability_figures(ntwk),
                           **noise_figure_db(freq, on, hmag)}
        bypass = read_touchstone(OUT / f"bypass_{corner}.s2p")
        data[corner]["bypass_f"], data[corner]["bypass_s"] = bypass.f, bypass.s
        summary[corner].update({f"byp_{name}": value for name, value in
                                {**band_figures(bypass), **stability_figures(bypass)}.items()})
        if corner in ENABLE_CORNERS:
            data[corner]["enable"] = read_columns(OUT / f"enable_{corner}.dat",
                                                  ("time", "ie", "v(iref)"))
            summary[corner].update(read_printed(OUT / f"enable_{corner}.log", ENABLE_FIGURES))
            data[corner]["step"] = read_columns(OUT / f"step_{corner}.dat",
                                                ("time", "ie", "v(xdut.xcore.sg1)", "v(byp)"))
            summary[corner].update(read_printed(OUT / f"step_{corner}.log", STEP_FIGURES))
    return data, summary


# ---- plots -----------------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.linewidth": 1.2})
    return plt


def save(plt, fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size > PNG_MAX:
        raise MeasureError(f"{where(path)}: {size / 1e3:.0f} kB, more than "
                           f"{PNG_MAX / 1e3:.0f} kB")
    print(f"{where(path)}: {size / 1e3:.0f} kB")


def shade_band(ax):
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color=BAND_SHADE, lw=0, zorder=0)


def plot_sparam(plt, data, path):
    fig, axes = plt.subplots(1, 3, figsize=SIZE, sharex=True, layout="constrained")
    for corner, d in data.items():
        inside = (d["f"] >= SPAN_SPARAM[0]) & (d["f"] <= SPAN_SPARAM[1])
        ghz = d["f"][inside] / 1e9
        for ax, (i, j) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            ax.plot(ghz, db20(d["s"][inside, i, j]), color=COLOURS[corner], label=corner)
    for ax, name in zip(axes, ("|S21|", "|S11|", "|S22|")):
        shade_band(ax)
        ax.set_xlim(SPAN_SPARAM[0] / 1e9, SPAN_SPARAM[1] / 1e9)
        ax.set_xlabel("Frequency (GHz)")
        ax.set_ylabel(f"{name} (dB)")
        ax.grid(True, alpha=0.5)
    axes[2].legend(loc="center right")
    fig.suptitle(f"Iguma S-parameters, 50 ohm ports, band shaded ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_nf(plt, data, path):
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, d in data.items():
        ax.plot(d["noise_f"] / 1e9, d["nf_db"], color=COLOURS[corner], label=corner)
    ax.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Noise figure (dB)")
    ax.grid(True, alpha=0.5)
    ax.legend(loc="upper left", ncols=len(data))
    ax.set_title(f"Iguma noise figure, 50 ohm source at 290 K ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_stability(plt, data, path):
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True, layout="constrained")
    for corner, d in data.items():
        inside = (d["f"] >= STABILITY[0]) & (d["f"] <= STABILITY[1])
        ghz, s = d["f"][inside] / 1e9, d["s"][inside]
        axes[0].plot(ghz, rollett_k(s), color=COLOURS[corner], label=corner)
        axes[1].plot(ghz, mu(s), color=COLOURS[corner], label=corner)
    axes[0].set_yscale("log")
    for ax, name in zip(axes, ("Rollett K", "Edwards-Sinsky mu")):
        ax.axhline(1, color="0.3", ls="--", lw=1)
        ax.set_xscale("log")
        ax.set_xlim(STABILITY[0] / 1e9, STABILITY[1] / 1e9)
        ax.set_xlabel("Frequency (GHz)")
        ax.set_ylabel(name)
        ax.grid(True, which="both", alpha=0.4)
    axes[1].legend()
    fig.suptitle(f"Iguma stability factors against 1, 50 ohm ports ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_enable(plt, data, path):
    fig, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    for corner, d in data.items():
        if "enable" not in d:
            continue
        wave = d["enable"]
        us = wave["time"] * 1e6
        axes[0].plot(us, wave["ie"] * 1e3, color=COLOURS[corner], label=corner)
        axes[1].plot(us, wave["v(iref)"], color=COLOURS[corner], label=corner)
    for ax in axes:
        ax.axvline(T_EN * 1e6, color="0.3", ls="--", lw=1)
        ax.grid(True, alpha=0.5)
    axes[0].annotate("EN rises", (T_EN * 1e6, 1), xycoords=("data", "axes fraction"),
                     xytext=(-3, -10), textcoords="offset points", ha="right")
    axes[0].set_ylabel("Q1 emitter current (mA)")
    axes[1].set_ylabel("IREF pin (V)")
    axes[1].set_xlabel("Time (us)")
    axes[1].set_xlim(SPAN_ENABLE[0] * 1e6, SPAN_ENABLE[1] * 1e6)
    axes[0].legend(loc="lower right")
    axes[0].set_title(f"Iguma enable, bias start-up after EN rises ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_modes(plt, data, path):
    """S21, S11 and S22 in high gain (solid) and in bypass (dashed) at each corner."""
    fig, axes = plt.subplots(1, 3, figsize=SIZE, sharex=True, layout="constrained")
    for corner, d in data.items():
        for f, s, style, mode in ((d["f"], d["s"], "-", "high gain"),
                                  (d["bypass_f"], d["bypass_s"], "--", "bypass")):
            inside = (f >= SPAN_SPARAM[0]) & (f <= SPAN_SPARAM[1])
            for ax, (i, j) in zip(axes, ((1, 0), (0, 0), (1, 1))):
                ax.plot(f[inside] / 1e9, db20(s[inside, i, j]), style, color=COLOURS[corner],
                        label=f"{corner}" if style == "-" else None)
    for ax, name in zip(axes, ("|S21|", "|S11|", "|S22|")):
        shade_band(ax)
        ax.set_xlim(SPAN_SPARAM[0] / 1e9, SPAN_SPARAM[1] / 1e9)
        ax.set_xlabel("Frequency (GHz)")
        ax.set_ylabel(f"{name} (dB)")
        ax.grid(True, alpha=0.5)
    axes[2].legend(loc="lower right")
    fig.suptitle(f"Iguma modes: high gain solid, bypass dashed, band shaded ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_step(plt, data, path):
    """Q1's current and a series gate after BYP falls (left) and rises (right)."""
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharey="row", layout="constrained")
    for corner, d in data.items():
        if "step" not in d:
            continue
        wave = d["step"]
        for column, edge in enumerate(BYP_EDGES):
            shown = (wave["time"] >= edge - 0.05e-6) & (wave["time"] <= edge + SPAN_STEP)
            ns = (wave["time"][shown] - edge) * 1e9
            axes[0, column].plot(ns, wave["ie"][shown] * 1e3, color=COLOURS[corner], label=corner)
            axes[1, column].plot(ns, wave["v(xdut.xcore.sg1)"][shown], color=COLOURS[corner])
    for column, title in enumerate(("BYP falls: into high gain", "BYP rises: into bypass")):
        axes[0, column].set_title(title)
        axes[1, column].set_xlabel("Time after BYP's edge (ns)")
        for ax in axes[:, column]:
            ax.axvline(0, color="0.3", ls="--", lw=1)
            ax.grid(True, alpha=0.5)
    axes[0, 0].set_ylabel("Q1 emitter current (mA)")
    axes[1, 0].set_ylabel("series gate SG1 (V)")
    axes[0, 0].legend(loc="lower right")
    fig.suptitle(f"Iguma mode step, no tone ({SOURCE})", fontsize=9)
    save(plt, fig, path)


def plot_out_of_band(plt, data, summary, path):
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    shade_band(ax)
    for f0 in F_SPOTS.values():
        ax.axvline(f0 / 1e9, color="0.5", ls=":", lw=1)
        ax.annotate(f"{f0 / 1e9:g} GHz", (f0 / 1e9, 1), xycoords=("data", "axes fraction"),
                    xytext=(2, -10), textcoords="offset points", color="0.3")
    for corner, d in data.items():
        values = [summary[corner][name] for name in F_SPOTS]
        text = ", ".join(f"{v:.1f}" for v in values)
        ax.plot(d["f"] / 1e9, db20(d["s"][:, 1, 0]), color=COLOURS[corner],
                label=f"{corner}: {text} dB")
        ax.plot([f0 / 1e9 for f0 in F_SPOTS.values()], values, "o", ms=4, color=COLOURS[corner])
    ax.set_xscale("log")
    ax.set_xlim(STABILITY[0] / 1e9, STABILITY[1] / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.grid(True, which="both", alpha=0.4)
    spots_named = " and ".join(f"{f0 / 1e9:g}" for f0 in F_SPOTS.values())
    ax.legend(title=f"|S21| at {spots_named} GHz", loc="lower center")
    ax.set_title(f"Iguma gain out of band, 50 ohm ports ({SOURCE})", fontsize=9)
    save(plt, fig, path)


# ---- two-tone --------------------------------------------------------------------------------
def read_twotone(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(encoding="utf-8", newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != TWOTONE_COLUMNS:
            raise MeasureError(f"{path}: header {reader.fieldnames}, not "
                               f"{','.join(TWOTONE_COLUMNS)}")
        try:
            rows = [[float(row[name]) for name in TWOTONE_COLUMNS] for row in reader]
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: a field is not a number") from None
    table = np.array(rows, dtype=float).reshape(-1, len(TWOTONE_COLUMNS))
    if len(table) < 3 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: {len(table)} rows of finite numbers; at least 3 are needed")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: input powers not increasing")
    return dict(zip(TWOTONE_COLUMNS, table.T))


def twotone_figures(table):
    """Gain, and the intercept of the worse IM3 side, with the lines of slope 1 and 3."""
    columns = [table[name] for name in TWOTONE_COLUMNS]
    pin = table["pin_dbm"]
    fund = (table["fund_low_dbm"] + table["fund_high_dbm"]) / 2
    slope = np.polyfit(pin, fund, 1)[0]
    if abs(slope - 1) > SLOPE_TOL["fund"]:
        raise MeasureError(f"fundamental grows {slope:.2f} dB/dB, not 1: the points are not "
                           f"small-signal")
    iip3, slope = iip3_figures(*columns)
    if abs(slope - 3) > SLOPE_TOL["im3"]:
        raise MeasureError(f"IM3 grows {slope:.2f} dB/dB, not 3: the points are not "
                           f"small-signal, or IM3 is lost in numerical noise")
    low, high = iip3_sides(*columns)
    worse = "im3_low_dbm" if low.mean() <= high.mean() else "im3_high_dbm"
    gain = np.mean(fund - pin)
    # fund = pin + gain and im3 = 3 pin + offset meet at the intercept
    return {"gain_db": gain, "iip3_dbm": iip3, "oip3_dbm": iip3 + gain,
            "im3_offset_db": gain - 2 * iip3, "worse": worse}


def plot_twotone(csv_path, png_path, label):
    """Output fundamental and IM3 per tone against input per tone, IIP3 marked; its figures."""
    table = read_twotone(csv_path)
    figures = twotone_figures(table)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    pin = table["pin_dbm"]
    iip3, oip3 = figures["iip3_dbm"], figures["oip3_dbm"]
    line = np.array([pin.min() - 2, iip3 + 3])
    ax.plot(pin, (table["fund_low_dbm"] + table["fund_high_dbm"]) / 2, "o", color="tab:blue",
            label="fundamental")
    ax.plot(pin, table["im3_low_dbm"], "v", color="tab:red", label="IM3 at 2f1-f2")
    ax.plot(pin, table["im3_high_dbm"], "^", color="tab:orange", label="IM3 at 2f2-f1")
    ax.plot(line, line + figures["gain_db"], color="tab:blue", lw=1, label="slope 1")
    ax.plot(line, 3 * line + figures["im3_offset_db"], color="tab:red", lw=1,
            label=f"slope 3, {'2f1-f2' if figures['worse'] == 'im3_low_dbm' else '2f2-f1'}")
    ax.plot([iip3], [oip3], "s", color="black", ms=5)
    ax.axvline(iip3, color="0.3", ls="--", lw=1)
    ax.text(0.02, 0.97, f"IIP3 {iip3:.1f} dBm\nOIP3 {oip3:.1f} dBm\n"
                        f"gain {figures['gain_db']:.1f} dB", transform=ax.transAxes, va="top")
    ax.set_ylim(3 * pin.min() + figures["im3_offset_db"] - 10, oip3 + 10)
    ax.set_xlabel("Input power per tone (dBm)")
    ax.set_ylabel("Output power per tone (dBm)")
    ax.grid(True, alpha=0.5)
    ax.legend(loc="lower right")
    ax.set_title(f"Iguma two-tone, 50 ohm load ({label})", fontsize=9)
    save(plt, fig, Path(png_path))
    return figures


# ---- results table from a sign-off run -------------------------------------------------------
LIMIT_FILES     = ("signoff/iguma.limits.toml", "signoff/iguma.toml",
                   "signoff/iguma_core.limits.toml", "signoff/iguma_core.toml",
                   "signoff/iguma_pad.toml", "signoff/iguma_clamp.toml")


def read_rows():
    """Every [[spec]] row of the sign-off configurations: limit, unit, description, stretch."""
    import tomllib

    rows = {}
    for name in LIMIT_FILES:
        with open(ROOT / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(paths):
    """Row -> [(where, value, unit)] from the values.csv of sign-off runs, in file order."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; it is written by signoff run")
        with path.open(encoding="utf-8", newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: header {reader.fieldnames}, not signoff's values.csv")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise MeasureError(f"{path}: {line['row']} at {line['where']}: "
                                       f"{line['value']!r} is not a number") from None
                values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def results_table(values_paths, commit):
    """The datasheet's results table: each row at each corner, its worst and its margin."""
    rows, values = read_rows(), read_values(values_paths)
    missing = [name for name in rows if name not in values]
    if missing:
        raise MeasureError(f"no values for row(s) {', '.join(missing)} in {', '.join(map(str, values_paths))}")

    header = ["row", "from", "limit", *CORNERS, "worst", "margin"]
    body, samples = [], []
    for name, row in rows.items():
        unit = row.get("unit", "")
        bound = ("min", row["min"]) if "min" in row else ("max", row["max"])
        found = values[name]
        if row.get("samples"):
            samples.append((name, found))
            per_corner = {}
            numbers = [v for _, v, _ in found]
        else:
            per_corner = {where: v for where, v, _ in found}
            numbers = list(per_corner.values())
        worst = min(numbers) if bound[0] == "min" else max(numbers)
        margin = worst - bound[1] if bound[0] == "min" else bound[1] - worst
        limit = f"{'at least' if bound[0] == 'min' else 'at most'} {bound[1]:g} {unit}".strip()
        if row.get("stretch"):
            limit += " (stretch)"
        cells = [f"{per_corner[c]:.4g}" if c in per_corner else "" for c in CORNERS]
        if row.get("samples"):
            cells[0] = f"{len(numbers)} samples"
        source = "model" if row["figure"].startswith("model.") else "extracted"
        body.append([name, source, limit, *cells, f"{worst:.4g}", f"{margin:.3g}"])

    out = [f".. Generated by `python3 -m iguma.datasheet --results` from the values.csv of the "
           f"sign-off runs at commit {commit}; do not edit by hand.", ""]
    out += grid(header, body)
    for name, found in samples:
        out += ["", f"Row {name} over its samples at tt: " +
                ", ".join(f"{v:.3f}" for _, v, _ in found) + f" {found[0][2]}."]
    return "\n".join(out) + "\n"


# The model bench's printed elements: name, heading, format
MODEL_FIGURES = [
    ("iip3_dbm",           "IIP3 (dBm)",            "{:.2f}"),
    ("im3_slope",          "IM3 slope",             "{:.3f}"),
    ("s21_model_db",       "S21 model (dB)",        "{:.3f}"),
    ("s21_transistors_db", "S21 transistors (dB)",  "{:.3f}"),
    ("s21_error_db",       "S21 error (dB)",        "{:.3f}"),
    ("gm_q1_ms",           "Q1 gm (mS)",            "{:.1f}"),
    ("beta",               "Q1 beta",               "{:.0f}"),
    ("nvt_mv",             "n Vt (mV)",             "{:.2f}"),
    ("rb_ohm",             "rb (ohm)",              "{:.2f}"),
    ("re_ohm",             "re (ohm)",              "{:.2f}"),
    ("cpi_ff",             "Cpi (fF)",              "{:.0f}"),
    ("tf_ps",              "tf (ps)",               "{:.3f}"),
    ("cmu_ff",             "Cmu (fF)",              "{:.1f}"),
    ("cmu_slope_ff_per_v", "dCmu/dVbc (fF/V)",      "{:.1f}"),
    ("cbcx_ff",            "Cbcx (fF)",             "{:.1f}"),
    ("gc3_a_per_v3",       "Q1 gc3 (A/V3)",         "{:.1f}"),
    ("gm_m1_ms",           "M1 gm (mS)",            "{:.1f}"),
    ("gm3_m1_a_per_v3",    "M1 gm3 (A/V3)",         "{:.3f}"),
    ("gds_m1_ms",          "M1 gds (mS)",           "{:.2f}"),
    ("gx11_m1_a_per_v2",   "M1 d2Id/dvgs dvds (A/V2)", "{:.4f}"),
    ("gds3_m1_a_per_v3",   "M1 gds3 (A/V3)",        "{:.4f}"),
    ("q1_fit_rms",         "Q1 Y misfit (rms)",     "{:.4f}"),
    ("m1_fit_rms",         "M1 Y misfit (rms)",     "{:.4f}"),
]


def model_table(folder, commit):
    """The model bench's elements at each corner, from its run folders."""
    body = [[heading] for _, heading, _ in MODEL_FIGURES]
    for corner in CORNERS:
        figures = read_printed(Path(folder) / corner / "command.log", [n for n, _, _ in MODEL_FIGURES])
        for row, (name, _, form) in zip(body, MODEL_FIGURES):
            row.append(form.format(figures[name]))
    out = [f".. Generated by `python3 -m iguma.datasheet --results` from the model bench's runs at "
           f"commit {commit}; do not edit by hand.", ""]
    return "\n".join(out + grid(["element", *CORNERS], body)) + "\n"


# ---- summary ---------------------------------------------------------------------------------
def write_summary(summary, path):
    heading = f"{'corner':9s}" + "".join(f"{h:>9s}" for _, h, _, _ in SUMMARY)
    units = f"{'':9s}" + "".join(f"{u:>9s}" for _, _, u, _ in SUMMARY)
    print()
    print(heading)
    print(units)
    for corner, figures in summary.items():
        cells = [(form.format(figures[name]) if name in figures else f"{'-':>8s}")
                 for name, _, _, form in SUMMARY]
        print(f"{corner:9s}" + "".join(f" {c}" for c in cells))

    with path.open("w", encoding="utf-8", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", *(name for name, _, _, _ in SUMMARY)])
        for corner, figures in summary.items():
            writer.writerow([corner, *(f"{figures[name]:.6g}" if name in figures else ""
                                       for name, _, _, _ in SUMMARY)])


# ---- command ---------------------------------------------------------------------------------
def corner_list(text):
    corners = [c for c in text.split(",") if c]
    unknown = [c for c in corners if c not in CORNERS]
    if unknown or not corners:
        raise argparse.ArgumentTypeError(f"corners are among {','.join(CORNERS)}, not {text!r}")
    return [c for c in CORNERS if c in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguma.datasheet",
                                     description="Iguma datasheet curves, Touchstone files and "
                                                 "summary from the extracted core.")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS),
                        help=f"with commas between them (default {','.join(CORNERS)})")
    parser.add_argument("--skip-sim", action="store_true",
                        help="plot from the files already in build/datasheet/")
    parser.add_argument("--twotone", metavar="PATH",
                        help="two-tone CSV for doc/datasheet_twotone.png")
    parser.add_argument("--label", metavar="TEXT",
                        help="source named in the two-tone plot's title, such as 'model LNA, tt'")
    parser.add_argument("--results", nargs="+", metavar="VALUES_CSV",
                        help="write doc/datasheet_results.rst from these sign-off values.csv files "
                             "and stop")
    parser.add_argument("--model-runs", metavar="FOLDER",
                        help="with --results: the model bench's run folder, one folder a corner")
    parser.add_argument("--commit", metavar="HASH", help="the commit of the --results runs")
    args = parser.parse_args(argv)
    if args.twotone and not args.label:
        parser.error("--twotone needs --label, the source named in its title")
    if args.results:
        if not args.commit:
            parser.error("--results needs --commit, the commit of the runs")
        try:
            text = results_table(args.results, args.commit)
            model = model_table(args.model_runs, args.commit) if args.model_runs else None
        except (MeasureError, OSError, KeyError) as e:
            print(f"iguma.datasheet: error: {e}", file=sys.stderr)
            return 1
        (DOC / "datasheet_results.rst").write_text(text)
        print(text)
        if model:
            (DOC / "datasheet_model.rst").write_text(model)
            print(model)
        return 0

    start = time.time()
    try:
        OUT.mkdir(parents=True, exist_ok=True)
        if args.twotone:
            twotone = plot_twotone(args.twotone, DOC / "datasheet_twotone.png", args.label)
            print(f"two-tone: gain {twotone['gain_db']:.2f} dB, "
                  f"IIP3 {twotone['iip3_dbm']:.2f} dBm, OIP3 {twotone['oip3_dbm']:.2f} dBm")

        if not args.skip_sim:
            for corner in args.corners:
                for bench in ("sparam", "noise", "enable", "sparam_bypass", "step"):
                    if bench not in ("enable", "step") or corner in ENABLE_CORNERS:
                        simulate(bench, corner)

        data, summary = load(args.corners)
        plt = pyplot()
        plot_sparam(plt, data, DOC / "datasheet_sparam.png")
        plot_nf(plt, data, DOC / "datasheet_nf.png")
        plot_stability(plt, data, DOC / "datasheet_stability.png")
        plot_modes(plt, data, DOC / "datasheet_modes.png")
        if any(corner in ENABLE_CORNERS for corner in args.corners):
            plot_enable(plt, data, DOC / "datasheet_enable.png")
            plot_step(plt, data, DOC / "datasheet_step.png")
        else:
            print(f"doc/datasheet_enable.png, datasheet_step.png: not made, no corner among "
                  f"{','.join(ENABLE_CORNERS)}")
        plot_out_of_band(plt, data, summary, DOC / "datasheet_out_of_band.png")

        write_summary(summary, OUT / "summary.csv")
    except (RunError, MeasureError, OSError) as e:
        print(f"iguma.datasheet: error: {e}", file=sys.stderr)
        return 1

    print(f"\n{len(args.corners)} corners in {time.time() - start:.0f} s; "
          f"files in build/datasheet/ and doc/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
