# ----------------------------------------------------------------------------------------------
# model.py: the stage model fitted per corner, and the model LNA
# ----------------------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from iguma import fit, measure, netlist

ROOT           = Path(__file__).resolve().parent.parent
DECKS          = ROOT / "benches" / "model"
OSDI           = ROOT / "build" / "model" / "iguma_stage.osdi"
KIT_OSDI       = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PROBED         = "iguma_core_probed"
MODEL_CARD     = "iguma_stage_fit"

# ---- fit conditions: supply step (V) and extra reference current (A) -------------------------
NOMINAL        = (0.0, 0.0)
MORE_CURRENT   = (0.0, 25e-6)          # Q1 at about 1.25 times its current: Cpi against gm
HIGHER_SUPPLY  = (0.06, 0.0)           # QC 60 mV higher: Cmu against vbc
DC_SPAN        = (-0.04, 0.03)         # V about the bias point, the whole DC sweep (re)
TAYLOR_SPAN    = 0.016                 # V either side, the points of the Taylor fit
DRAIN_SPAN     = 0.012                 # V either side, the base in M1's two-way sweep

# ---- two-tone --------------------------------------------------------------------------------
TONES          = (5.49e9, 5.51e9)      # Hz
WINDOW         = (100e-9, 200e-9)      # s, two beat periods, 10 MHz bins
WINDOW_POINTS  = 40000
PROBE_DBM      = -40.0                 # per tone, the first run, which places the others
BACKOFF_DB     = (40.0, 35.0, 30.0)    # the tones under the probe's IIP3
SLOPE_TOL      = 0.3                   # IM3 slope must be 3 within this
RL             = 50.0                  # ohm


class ModelError(Exception):
    """A simulation of the model bench that failed or gave output that cannot be read."""


# ---- running ngspice -------------------------------------------------------------------------
def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set no_auto_gnd"]
    for name in KIT_OSDI:
        if not (kit / name).is_file():
            raise ModelError(f"{kit / name}: the kit's compiled model is missing")
        lines.append(f"osdi {kit / name}")
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: not built; run 'make model'")
    lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, tag, files):
    """Run benches/model/DECK in folder with the given included files; the op values it prints."""
    for name, text in files.items():
        (folder / name).write_text(text)
    shutil.copy(DECKS / deck, folder / deck)
    log = folder / f"{tag}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # A singular matrix during gmin stepping is a warning that ngspice recovers from; an error,
    # a step too small or an aborted analysis voids the run.
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or bad:
        raise ModelError(f"{deck} ({tag}) failed: {bad[0] if bad else f'exit {result.returncode}'}"
                         f"; see {log}")
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^(\S+) = ({number})$", text, re.M)}


def read_columns(path, count):
    """A wrdata file with a header line: frequency or time, then count columns."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise ModelError(f"{path}: cannot be read: {e}") from e
    if data.shape[1] != count + 1 or len(data) == 0 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: {data.shape[1] - 1} columns where {count} are expected")
    return data


def read_sp(path, ports):
    """(f, S) from a wrdata file of all S_i_j, complex, in row order."""
    data = read_columns(path, 2 * ports * ports)
    s = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], s.reshape(len(data), ports, ports)


# ---- the fit ---------------------------------------------------------------------------------
def stage_sp(folder, core, condition, tag, keep_q1=True, keep_m1=True, extra=()):
    supply, iref = condition
    files = {"core.spice": netlist.probed(core, PROBED, keep_q1, keep_m1, extra),
             "fit.param": f".param supply_step={supply!r} iref_step={iref!r}\n"}
    op = run_deck(folder, "stage_sp.sp", tag, files)
    shutil.move(folder / "stage_sp.dat", folder / f"{tag}.dat")
    f, s = read_sp(folder / f"{tag}.dat", 4)
    needed = ["v(b)", "v(qc)", "v(g1)", "v(t1)", "i(vem)", "i(lt1)"]
    if any(name not in op for name in needed):
        raise ModelError(f"{tag}: the operating point was not printed")
    return f, fit.s_to_y(s), op


def stage_y(folder, core, condition, name, with_m1=False):
    """Y of Q1 (and of M1) inside the core: the core less the device, at the same bias."""
    f, y_full, op = stage_sp(folder, core, condition, f"{name}_full")
    ic, ie = op["i(lt1)"], op["i(vem)"]

    # Q1 out, its currents kept by ideal sources
    sources = [f"IQ1C qc EMIT {ic!r}", f"IQ1B b EMIT {ie - ic!r}"]
    _, y_no_q1, op_no_q1 = stage_sp(folder, core, condition, f"{name}_no_q1", keep_q1=False,
                                    extra=sources)
    if abs(op_no_q1["v(qc)"] - op["v(qc)"]) > 1e-3 or abs(op_no_q1["v(b)"] - op["v(b)"]) > 1e-3:
        raise ModelError(f"{name}: the core without Q1 moved its bias point")
    y_q1 = (y_full - y_no_q1)[:, :2, :2]
    if not with_m1:
        return f, y_q1, None, op

    # M1 out, QC held at its voltage through a choke
    sources = [f"VQCF qcf 0 {op['v(qc)']!r}", "LQCF qcf qc 1"]
    _, y_no_m1, op_no_m1 = stage_sp(folder, core, condition, f"{name}_no_m1", keep_m1=False,
                                    extra=sources)
    if abs(op_no_m1["v(b)"] - op["v(b)"]) > 1e-3 or abs(op_no_m1["i(vem)"] / ie - 1) > 1e-3:
        raise ModelError(f"{name}: the core without M1 moved its bias point")
    return f, y_q1, (y_full - y_no_m1)[:, 1:, 1:], op


def dc_sweep(folder, core, op):
    """Base swept, Q1 isothermal: the small-signal tones see Q1 at its operating temperature."""
    vb0 = op["v(b)"]
    files = {"core.spice": netlist.probed(netlist.isothermal(core), PROBED),
             "fit.param": f".param supply_step=0 iref_step=0 vb0={vb0!r}\n"
                          f".csparam vb_low={vb0 + DC_SPAN[0]!r} vb_high={vb0 + DC_SPAN[1]!r}\n"
                          f".csparam vb_near_low={vb0 - DRAIN_SPAN!r} vb_near_high={vb0 + DRAIN_SPAN!r}\n"}
    run_deck(folder, "stage_dc.sp", "dc", files)
    data = read_columns(folder / "stage_dc.dat", 5)
    drain = read_columns(folder / "stage_dc_drain.dat", 4)
    _, vb, vqc, vg, ie, ic = data.T
    if np.any(np.diff(ic) <= 0):
        raise ModelError("the collector current of the DC sweep does not rise with the base")

    # The isothermal curve is taken about the point of the same collector current.
    vb_iso = float(np.interp(op["i(lt1)"], ic, vb))
    sweep = fit.Sweep(vb=vb, vqc=vqc, vg=vg, ie=ie, ic=ic, vb0=vb_iso,
                      vqc0=float(np.interp(vb_iso, vb, vqc)), ie0=float(np.interp(vb_iso, vb, ie)),
                      ic0=op["i(lt1)"])
    return sweep, drain[:, 1:].T


def near(sweep, span):
    keep = np.abs(sweep.vb - sweep.vb0) <= span
    return fit.Sweep(sweep.vb[keep], sweep.vqc[keep], sweep.vg[keep], sweep.ie[keep],
                     sweep.ic[keep], sweep.vb0, sweep.vqc0, sweep.ie0, sweep.ic0)


def fit_stage(folder, core):
    """The model's parameters at this corner, and the fit's own figures."""
    f, y_q1, y_m1, op = stage_y(folder, core, NOMINAL, "nominal", with_m1=True)
    _, y_q1_current, _, op_current = stage_y(folder, core, MORE_CURRENT, "current")
    _, y_q1_supply, _, op_supply = stage_y(folder, core, HIGHER_SUPPLY, "supply")
    sweep, (d_vqc, d_vg, d_vt1, d_ie) = dc_sweep(folder, core, op)

    # Q1: re from the DC run's curvature, then rb and capacitances with gm, gpi from DC
    re_q1, n_vt = fit.emitter_resistance(sweep)
    guess = fit.Hbt(rb=2.0, re=re_q1, gpi=op["i(vem)"] / 800 / n_vt, cpi=0.2e-12,
                    gm=op["i(lt1)"] / n_vt, go=1e-4, cmu=0.1e-12, cbcx=0.01e-12, ccs=0.05e-12)
    local = near(sweep, TAYLOR_SPAN)
    q1, cur, rms_q1 = fit.fit_q1(f, y_q1, local, re_q1, guess)

    # Cpi against gm, and Cmu against vbc, with rb, re and go held
    small = {name: fit.fit_q1_small_signal(f, y, q1.rb, q1.re, q1.go, q1)[0]
             for name, y in (("nominal", y_q1), ("current", y_q1_current), ("supply", y_q1_supply))}
    tf = (small["current"].cpi - small["nominal"].cpi) / (small["current"].gm - small["nominal"].gm)
    cje = q1.cpi - tf * q1.gm
    if not tf > 0 or not cje > 0:
        raise ModelError(f"Cpi against gm gives tf {tf:.4g} s and cje {cje:.4g} F, not both positive")
    vbc = {name: o["v(b)"] - o["v(qc)"] for name, o in (("nominal", op), ("supply", op_supply))}
    cmu1 = (small["supply"].cmu - small["nominal"].cmu) / (vbc["supply"] - vbc["nominal"])

    # M1: small-signal from its Y, the cubic from the DC run
    m1, rms_m1 = fit.fit_mos(f, y_m1, fit.Mos(gm=op["i(lt1)"] / 0.1, gds=2e-3, gmb=5e-3,
                                               cgs=0.4e-12, cgd=0.1e-12, cdb=0.05e-12,
                                               csb=0.05e-12, cgb=0.02e-12, rg=1.0, tau=1e-12))
    # M1's current is Q1's collector current, the emitter's times alpha at the bias point. vbs
    # moves with vgs (the gate is held), so gmb's linear share is taken out first.
    vgs0, vds0, vbs0 = op["v(g1)"] - op["v(qc)"], op["v(t1)"] - op["v(qc)"], -op["v(qc)"]
    drain_current = d_ie * op["i(lt1)"] / op["i(vem)"] - m1.gmb * (-d_vqc - vbs0)
    m1_dc = fit.m1_currents(d_vg - d_vqc - vgs0, d_vt1 - d_vqc - vds0, drain_current)

    params = {
        "rb": q1.rb, "re": q1.re,
        "vbe0": op["v(b)"] - q1.rb * cur.ib0 - q1.re * op["i(vem)"],
        "vce0": op["v(qc)"] - q1.re * op["i(vem)"],
        "vbc0": op["v(b)"] - q1.rb * cur.ib0 - op["v(qc)"],
        "ib0": cur.ib0, "ic0": cur.ic0,
        "gb1": cur.gb[0], "gb2": cur.gb[1], "gb3": cur.gb[2],
        "gc1": cur.gc[0], "gc2": cur.gc[1], "gc3": cur.gc[2], "go": q1.go,
        "cje": cje, "tf": tf, "cmu0": q1.cmu, "cmu1": cmu1, "cbcx": q1.cbcx, "ccs": q1.ccs,
        "vgs0": vgs0, "vds0": vds0, "vbs0": vbs0, "id0": op["i(lt1)"],
        "gm1": m1.gm, "gm2": m1_dc["uu"], "gm3": m1_dc["uuu"], "gds": m1.gds, "gmb": m1.gmb,
        "gds2": m1_dc["ww"], "gds3": m1_dc["www"], "gx11": m1_dc["uw"], "gx21": m1_dc["uuw"],
        "gx12": m1_dc["uww"], "tau": m1.tau,
        "cgs": m1.cgs, "cgd": m1.cgd, "cdb": m1.cdb, "csb": m1.csb, "cgb": m1.cgb, "rg": m1.rg,
    }
    figures = {
        "q1_fit_rms": rms_q1, "m1_fit_rms": rms_m1, "nvt_mv": n_vt * 1e3,
        "gm_q1_ms": q1.gm * 1e3, "beta": cur.ic0 / cur.ib0, "rb_ohm": q1.rb, "re_ohm": q1.re,
        "cpi_ff": q1.cpi * 1e15, "cje_ff": cje * 1e15, "tf_ps": tf * 1e12,
        "cmu_ff": q1.cmu * 1e15, "cmu_slope_ff_per_v": cmu1 * 1e15, "cbcx_ff": q1.cbcx * 1e15,
        "gm_m1_ms": m1.gm * 1e3, "gm_m1_dc_ms": m1_dc["u"] * 1e3,
        "gds_m1_ms": m1.gds * 1e3, "gds_m1_dc_ms": m1_dc["w"] * 1e3,
        "gc3_a_per_v3": cur.gc[2], "gm3_m1_a_per_v3": m1_dc["uuu"],
        "gds3_m1_a_per_v3": m1_dc["www"], "gx11_m1_a_per_v2": m1_dc["uw"],
    }
    return params, figures


# ---- the model LNA ---------------------------------------------------------------------------
def package(root):
    """circuits/iguma.spice with its coils, its schematic core left out."""
    circuits = root / "circuits"
    text = (circuits / "iguma.spice").read_text()
    if not re.search(r"^\.include iguma_core\.spice$", text, re.M):
        raise ModelError("circuits/iguma.spice does not include iguma_core.spice as expected")
    text = re.sub(r"^\.include iguma_core\.spice$", "* core from the model bench", text, flags=re.M)
    text = re.sub(r"^\.include (\S+)$", lambda m: f".include {circuits / m.group(1)}", text,
                  flags=re.M)
    return text


def model_core(core, params):
    card = " ".join(f"{name}={float(value):.10g}" for name, value in params.items())
    instance = f"NSTAGE b EMIT qc T1 {core.gate} GND {MODEL_CARD}"
    return netlist.with_model(core, netlist.CORE, instance) + f".model {MODEL_CARD} iguma_stage {card}\n"


OP_NODES = ["v(xdut.xcore.b)", "v(xdut.xcore.qc)", "v(xdut.emit)"]


def lna_s21(folder, files, tag):
    """(f, S21) in the band, and the operating point of the stage's nodes."""
    op = run_deck(folder, "lna_sp.sp", tag, files)
    if any(name not in op for name in OP_NODES):
        raise ModelError(f"{tag}: the operating point was not printed")
    shutil.move(folder / "lna_sp.dat", folder / f"{tag}.dat")
    data = read_columns(folder / f"{tag}.dat", 4)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], op


def nodeset(op):
    return "".join(f".nodeset {name}={op[name]!r}\n" for name in OP_NODES)


# Files that every deck of the folder includes beside the ones a run writes
SHARED_FILES = (".spiceinit", "header.spice", "bench_iref.spice")


def tone_run(folder, files, tag, pin):
    """One two-tone run: pin, each tone and each IM3 product at the output, dBm into RL.

    Each run has a folder of its own, so that the powers of one table can run at once; its log
    and waveform are moved up into the bench's folder."""
    name = f"{tag}_{pin:.2f}"
    own = folder / name
    own.mkdir(exist_ok=True)
    for shared in SHARED_FILES:
        shutil.copy(folder / shared, own / shared)
    run_deck(own, "lna_twotone.sp", name, {**files, "tone.param": f".param pin_dbm={float(pin)!r}\n"})
    data = read_columns(own / "lna_twotone.dat", 1)
    shutil.move(own / "lna_twotone.dat", folder / f"{name}.dat")
    shutil.move(own / f"{name}.log", folder / f"{name}.log")
    shutil.rmtree(own)
    f1, f2 = TONES
    amplitude = measure.tone_amplitudes(data[:, 0], data[:, 1], [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                                        WINDOW, WINDOW_POINTS)
    return [float(pin)] + list(measure.dbm(amplitude, RL))


def two_tone(folder, files, tag, powers=None):
    """A two-tone table at the given powers; by default 40, 35 and 30 dB under the IIP3 that a
    probe at PROBE_DBM reads, so that IM3 lies 60 to 80 dB under the tones whatever the corner.
    Further down, reltol 1e-5 no longer resolves IM3; further up, fifth-order terms bend it."""
    if powers is None:
        probe = np.array([tone_run(folder, files, f"{tag}_probe", PROBE_DBM)])
        estimate = min(side[0] for side in measure.iip3_sides(*probe.T))
        powers = [round(estimate - backoff, 2) for backoff in BACKOFF_DB]
    # The powers are independent runs, one ngspice thread each: they run at once.
    with ThreadPoolExecutor(max_workers=len(powers)) as pool:
        rows = list(pool.map(lambda pin: tone_run(folder, files, tag, pin), powers))
    return np.array(rows)


def write_two_tone(path, rows):
    """A row per input power: pin_dbm, then each tone and IM3 product at the output, dBm."""
    np.savetxt(path, rows, delimiter=",", fmt="%.4f",
               header="pin_dbm,fund_low_dbm,fund_high_dbm,im3_low_dbm,im3_high_dbm", comments="")


def intercept(rows):
    """IIP3 and IM3 slope of a two-tone table; a slope off 3 means the tones were not small."""
    iip3, slope = measure.iip3_figures(*rows.T)
    if abs(slope - 3) > SLOPE_TOL:
        raise ModelError(f"IM3 rises {slope:.3f} dB per dB, not 3 within {SLOPE_TOL}: "
                         f"the tones are not in the small-signal region")
    return iip3, slope


def prepare(folder, root, header_path):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if Path(header_path).resolve() != (folder / "header.spice").resolve():
        shutil.copy(header_path, folder / "header.spice")
    shutil.copy(root / "benches" / "bench_iref.spice", folder / "bench_iref.spice")


def lnas(folder, root, netlist_path, core, params):
    """The packaged LNA's files with the transistor core and with the model, and S21 of both."""
    extracted = Path(netlist_path).read_text()
    transistors = {"package.spice": package(root), "core.spice": extracted,
                   "nodeset.spice": "* none\n"}
    f, s21_transistors, op = lna_s21(folder, transistors, "lna_transistors")
    model = {"package.spice": package(root), "core.spice": model_core(core, params),
             "nodeset.spice": nodeset(op)}
    _, s21_model, op_model = lna_s21(folder, model, "lna_model")
    for name in OP_NODES:
        if abs(op_model[name] - op[name]) > 0.01:
            raise ModelError(f"the model LNA's operating point differs at {name}: "
                             f"{op_model[name]:.4f} V against {op[name]:.4f} V")
    s21 = [measure.db20(measure.interpolate(f, s, measure.F_CENTRE))
           for s in (s21_transistors, s21_model)]
    return transistors, model, s21


def bench(folder, root, netlist_path, header_path):
    """The model bench: fit, S21 against the transistors, and the model's two-tone."""
    prepare(folder, root, header_path)
    core = netlist.read_core(Path(netlist_path).read_text())
    params, figures = fit_stage(folder, core)
    (folder / "model.param").write_text(
        "".join(f"{name} = {float(value):.10g}\n" for name, value in params.items()))

    _, model, (s21_t, s21_m) = lnas(folder, root, netlist_path, core, params)
    rows = two_tone(folder, model, "twotone")
    write_two_tone(folder / "twotone.csv", rows)
    iip3, slope = intercept(rows)
    return {"iip3_dbm": iip3, "im3_slope": slope, "s21_error_db": abs(s21_m - s21_t),
            "s21_model_db": s21_m, "s21_transistors_db": s21_t, **figures}


def record_two_tone(folder, root, netlist_path, header_path):
    """make sweeps: the transistors' two-tone beside the model's, at the same corner."""
    prepare(folder, root, header_path)
    core = netlist.read_core(Path(netlist_path).read_text())
    params, _ = fit_stage(folder, core)
    transistors, model, _ = lnas(folder, root, netlist_path, core, params)

    figures, powers = {}, None
    for name, files in (("model", model), ("transistors", transistors)):
        rows = two_tone(folder, files, f"twotone_{name}", powers)
        powers = rows[:, 0]
        write_two_tone(folder / f"twotone_{name}.csv", rows)
        # The transistors' slope is printed, not held: a miss is part of the record.
        iip3, slope = measure.iip3_figures(*rows.T)
        figures[f"{name}_iip3_dbm"], figures[f"{name}_im3_slope"] = iip3, slope
    figures["iip3_difference_db"] = figures["model_iip3_dbm"] - figures["transistors_iip3_dbm"]
    return figures


COMPRESSION_DBM = np.r_[-30.0, np.arange(-20.0, 2.0, 2.0)]   # one tone; -30 dBm sets the gain
BYPASS_DBM      = np.r_[-20.0, np.arange(-10.0, 12.0, 2.0)]   # the same in bypass


def compression(folder, root, netlist_path, header_path, powers, byp, table):
    """Gain of one 5.5 GHz tone against its power, with the VDD pin's current and Q1's base peak,
    until the gain has fallen 1.5 dB; the table in folder, the 1-dB point returned."""
    prepare(folder, root, header_path)
    files = {"package.spice": package(root), "core.spice": Path(netlist_path).read_text(),
             "nodeset.spice": "* none\n"}
    rows = []
    for pin in powers:
        op = run_deck(folder, "lna_tone.sp", f"tone_{pin:g}",
                      {**files, "tone.param": f".param pin_dbm={float(pin)!r} byp={byp}\n"})
        data = read_columns(folder / "lna_tone.dat", 1)
        shutil.move(folder / "lna_tone.dat", folder / f"tone_{pin:g}.dat")
        amplitude = measure.tone_amplitudes(data[:, 0], data[:, 1], [measure.F_CENTRE],
                                            (100e-9, 150e-9), 20000)
        if "supply_ua" not in op or "b_peak_v" not in op:
            raise ModelError(f"tone_{pin:g}: the supply current and base peak were not printed")
        rows.append([pin, measure.dbm(amplitude, RL)[0] - pin, op["supply_ua"], op["b_peak_v"]])
        if rows[0][1] - rows[-1][1] > 1.5:
            break
    rows = np.array(rows)
    np.savetxt(folder / table, rows, delimiter=",", fmt="%.4f",
               header="pin_dbm,gain_db,supply_ua,b_peak_v", comments="")
    return {"gain_small_db": rows[0, 1], "p1db_dbm": measure.compression_point(*rows[:, :2].T, 1.0)}


def record_compression(folder, root, netlist_path, header_path):
    """make sweeps: input 1-dB compression at 5.5 GHz on transistors, high gain."""
    return compression(folder, root, netlist_path, header_path, COMPRESSION_DBM, "0",
                       "compression.csv")


def record_compression_bypass(folder, root, netlist_path, header_path):
    """make sweeps: the same in bypass, BYP and EN high."""
    return compression(folder, root, netlist_path, header_path, BYPASS_DBM, "{vdd}",
                       "compression_bypass.csv")


# ---- command ---------------------------------------------------------------------------------
MODES = {"bench": bench, "two-tone": record_two_tone, "compression": record_compression,
         "compression-bypass": record_compression_bypass}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguma.model",
                                     description="Fit the Iguma stage model at a corner and run "
                                                 "the model LNA; or the records of make sweeps.")
    parser.add_argument("mode", nargs="?", default="bench", choices=MODES)
    args = parser.parse_args(argv)
    try:
        env = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; the model bench runs under signoff")
        figures = MODES[args.mode](Path(env["SIGNOFF_DIR"]), Path.cwd(), env["SIGNOFF_NETLIST"],
                                   env["SIGNOFF_HEADER"])
    except (ModelError, fit.FitError, netlist.NetlistError, measure.MeasureError) as e:
        print(f"iguma.model: error: {e}", file=sys.stderr)
        return 2

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
