# ----------------------------------------------------------------------------------------------
# test_esd.py: known answers and bad inputs for iguma.esd
# ----------------------------------------------------------------------------------------------
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iguma import esd

ROOT = Path(__file__).resolve().parents[1]


# ---- waveforms -------------------------------------------------------------------------------
def quiet_waves(n=12000, stop=3e-6):
    """Every probed net at 0 V, time from 0 to stop."""
    waves = {name: np.zeros(n) for name in esd.COLUMNS}
    waves["time"] = np.linspace(0, stop, n)
    return waves


def write_waves(path, waves, names=esd.COLUMNS):
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- peaks -----------------------------------------------------------------------------------
@pytest.mark.parametrize("samples, expected", [
    ([0.0, 3.0, -5.0, 1.0], -5.0),     # the negative peak is larger and comes second
    ([0.0, -5.0, 3.0, 1.0], -5.0),     # and first
    ([0.0, -3.0, 5.0, 1.0], 5.0),      # the positive peak is larger and comes second
    ([0.0, 5.0, -3.0, 1.0], 5.0),      # and first
])
def test_extreme_keeps_the_sign_of_the_larger_peak(samples, expected):
    assert esd.extreme(samples) == expected


@pytest.mark.parametrize("samples, expected", [
    ([-5.0, 1.0, 0.5], 1.0),
    ([0.5, 1.0, -5.0], 1.0),
])
def test_peak_is_the_greatest_signed_sample(samples, expected):
    assert esd.peak(samples) == expected


@pytest.mark.parametrize("samples", [[], [0.0, np.nan, 1.0], [np.inf]])
def test_peaks_refuse_garbled_samples(samples):
    with pytest.raises(esd.EsdError):
        esd.extreme(samples)
    with pytest.raises(esd.EsdError):
        esd.peak(samples)


def test_gate_peak_takes_the_worst_terminal_at_any_time():
    waves = quiet_waves()
    waves[esd.NET["enc"]][100] = 2.5            # Mip's gate
    waves[esd.NET["vddc"]][100] = 0.5           # 2.0 V to source and bulk
    waves[esd.NET["enb"]][300] = -3.0           # 3.0 V to drain, later
    value, terminal, k = esd.gate_peak(waves, "Mip")
    assert (value, terminal, k) == (pytest.approx(3.0), "drain", 300)


def test_figures_of_a_known_case():
    waves = quiet_waves()
    case = esd.Case("RFIN", -1, "floating")
    waves["rfin"][50], waves["rfin"][60] = 4.0, -8.5
    waves[esd.NET["b"]][70] = -2.0              # Q1 reverse 2.0 V, past the limit
    waves[esd.NET["bq2"]][80] = 0.5             # Q2 forward only
    waves[esd.NET["g1"]][90] = 1.2              # M1 1.2 V, within the limit
    row = esd.figures(waves, case)
    assert row["pad_v"] == -8.5
    assert row["vbe_q1_v"] == pytest.approx(2.0)
    assert row["vbe_q2_v"] == pytest.approx(0.0)
    assert (row["worst_gate"], row["worst_gate_v"]) == ("M1", pytest.approx(1.2))
    assert row["causes"].startswith("Q1 reverse base-emitter 2.00 V") and "M1" not in row["causes"]
    assert not esd.passes(row) and row["at_end"] == ""
    assert row["vbe_q1_tail_v"] == pytest.approx(0.0)          # the peak was in the first 100 ns


def test_the_tail_of_the_zap_is_counted_after_100_ns():
    waves = quiet_waves()
    k = int(np.searchsorted(waves["time"], 500e-9))
    waves[esd.NET["b"]][k] = -1.3
    waves[esd.NET["b"]][10] = -1.5
    row = esd.figures(waves, esd.Case("RFIN", +1, "grounded"))
    assert row["vbe_q1_v"] == pytest.approx(1.5) and row["vbe_q1_tail_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("net, figure", [("enc", "en_core_v"), ("irefc", "iref_core_v"),
                                         ("vddc", "rail_v")])
def test_a_net_held_against_the_core_ground_misses_past_the_gate_limit(net, figure):
    waves = quiet_waves()
    waves[esd.NET[net]][500] = 2.4
    waves[esd.NET["gndc"]][500] = 0.2
    row = esd.figures(waves, esd.Case("EN", +1, "floating"))
    assert row[figure] == pytest.approx(2.2) and not esd.passes(row)
    assert f"{net} against gndc +2.20 V at" in row["causes"]


def test_the_rail_at_the_end_of_the_run_is_judged():
    waves = quiet_waves()
    waves[esd.NET["vddc"]][-200:] = 1.7
    row = esd.figures(waves, esd.Case("VDD", +1, "floating", group="alone"))
    assert row["rail_end_v"] == pytest.approx(1.7) and not esd.passes(row)
    assert "core rail +1.70 V at the end of the run" in row["causes"]


def test_trig_on_time_is_the_last_time_over_its_threshold():
    waves = quiet_waves()
    on = waves["time"] <= 1.2e-6
    waves[esd.NET["trig"]][on] = 1.0
    row = esd.figures(waves, esd.Case("RFIN", +1, "floating"))
    assert row["trig_on_ns"] == pytest.approx(1200, abs=1)
    assert esd.figures(quiet_waves(), esd.Case("RFIN", +1, "floating"))["trig_on_ns"] == 0.0


def test_a_pin_pair_is_referred_to_its_return_pin():
    waves = quiet_waves()
    waves["en"][:] = 9.0
    waves["iref"][:] = 1.0
    row = esd.figures(waves, esd.Case("EN", +1, "floating", "IREF", "pairs"))
    assert row["pad_v"] == pytest.approx(8.0) and row["reference"] == "IREF"


def test_a_peak_at_the_end_of_the_run_is_named():
    waves = quiet_waves()
    waves[esd.NET["b"]][-1] = -1.0
    row = esd.figures(waves, esd.Case("RFIN", +1, "grounded"))
    assert row["at_end"] == "Q1 reverse base-emitter" and esd.passes(row)


# ---- waveform file ---------------------------------------------------------------------------
def test_read_waves_returns_each_column_by_name(tmp_path):
    waves = quiet_waves()
    waves["rfin"] = np.linspace(0, 1, len(waves["time"]))
    read = esd.read_waves(write_waves(tmp_path / "hbm.dat", waves))
    assert read["rfin"][-1] == pytest.approx(1.0) and set(read) == set(esd.COLUMNS)


def test_read_waves_refuses_a_missing_file(tmp_path):
    with pytest.raises(esd.EsdError, match="no such file"):
        esd.read_waves(tmp_path / "hbm.dat")


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:1] + [lines[1].replace("0.0000000000e+00", "nan", 1)] + lines[2:],
     "not finite"),
    (lambda lines: lines[:5] + ["0.0 garbled"] + lines[6:], "fields"),
    (lambda lines: lines[:5] + [lines[5].replace("0.0000000000e+00", "x.y", 1)] + lines[6:],
     "not a number"),
    (lambda lines: [lines[0].replace("p_enb", "p_other")] + lines[1:], "lacks p_enb"),
    (lambda lines: lines[:100], "rows"),
    (lambda lines: lines[:1] + lines[1:][::-1], "time does not increase"),
    (lambda lines: [], "empty"),
])
def test_read_waves_refuses_a_garbled_file(tmp_path, damage, words):
    path = write_waves(tmp_path / "hbm.dat", quiet_waves())
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(esd.EsdError, match=words):
        esd.read_waves(path)


# ---- netlists --------------------------------------------------------------------------------
PACKAGE = """.include iguma_core.spice
.include iguma_pad.spice
.subckt iguma RFIN RFOUT EN IREF BYP VDD GND
Xcore  IN EMIT T1 T2 RFOUT enc IREF bypc trig vddc gndc  iguma_core
XPen   EN enc vddc gndc trig  iguma_pad_in
XPby   BYP bypc vddc gndc trig  iguma_pad_in
Xclamp vddc gndc trig  iguma_clamp
.ends iguma
"""
SCHEMATIC = ".subckt iguma_stage B EMIT T1 VCAS QC GND\n.ends\n" \
            ".subckt iguma_core IN EMIT T1 T2 RFOUT EN IREF BYP TRIG VDD GND\n.ends iguma_core\n"
EXTRACTED = ".subckt iguma_core IN EMIT T1 T2 RFOUT EN IREF BYP TRIG VDD GND\n" \
            "X2 qc xst_g1 T1 GND sg13_lv_nmos w=4u l=0.25u\n" \
            "X3 xbi_enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u\n" \
            "X4 xbi_x xbi_g VDD VDD sg13_lv_pmos w=4u l=0.5u\n" \
            "X5 IREF xbi_bq2 GND GND npn13g2 nx=1\n" \
            "X6 qc b EMIT GND npn13g2 nx=5\n" \
            "X7 bypb BYP VDD VDD sg13_lv_pmos w=1u l=0.13u\n" \
            "X8 xbi_vc BYP VDD VDD sg13_lv_pmos w=40u l=0.13u\n" \
            "X9 vcas BYP GND GND sg13_lv_nmos w=10u l=0.13u\n" \
            "X10 xby_a sg1 xby_m GND sg13_lv_nmos w=80u l=0.13u\n" \
            "X11 xby_n sg2 xby_m GND sg13_lv_nmos w=80u l=0.13u\n" \
            "X12 xby_m xby_gs GND GND sg13_lv_nmos w=40u l=0.13u\n.ends iguma_core\n"


def probe_targets(lines):
    return {line.split()[1]: line.split()[2] for line in lines.splitlines()[1:]}


def test_probes_follow_the_package_and_the_core_view():
    schematic = probe_targets(esd.probes(PACKAGE, SCHEMATIC))
    assert schematic["p_trig"] == "xdut.trig"
    assert schematic["p_enc"] == "xdut.enc"              # behind the pad cell
    assert schematic["p_irefc"] == "iref"                # straight from the pin
    assert schematic["p_gndc"] == "xdut.gndc"
    assert schematic["p_g1"] == "xdut.xcore.xst.g1"
    extracted = probe_targets(esd.probes(PACKAGE, EXTRACTED))
    assert extracted["p_g1"] == "xdut.xcore.xst_g1" and extracted["p_bq2"] == "xdut.xcore.xbi_bq2"
    assert schematic["p_bypc"] == "xdut.bypc" and schematic["p_a"] == "xdut.xcore.xby.a"
    assert extracted["p_a"] == "xdut.xcore.xby_a" and extracted["p_sg1"] == "xdut.xcore.sg1"


def test_a_package_without_the_clamp_trigger_is_refused():
    with pytest.raises(esd.EsdError, match="no net trig"):
        esd.probes(PACKAGE.replace(" trig", " t"), SCHEMATIC)


@pytest.mark.parametrize("case, present, absent", [
    (esd.Case("RFIN", +1, "grounded"), ["VREF    gnd    0", "VVDD    vdd    0", "DCLAMP"], []),
    (esd.Case("VDD", -1, "floating", group="alone"), ["VZAP    zap    vdd", "VREF    gnd    0"],
     ["VVDD", "DCLAMP"]),
    (esd.Case("EN", +1, "floating", "IREF", "pairs"), ["VZAP    zap    en", "VREF    iref    0"],
     ["VVDD", "DCLAMP", "gnd    0"]),
])
def test_case_netlist_places_the_return_and_the_clamp(case, present, absent):
    text = esd.case_netlist(case, "* probes\n")
    assert all(line in text for line in present) and not any(line in text for line in absent)


def test_case_names_are_unique():
    names = [case.name for case in esd.cases()]
    assert len(names) == len(set(names)) == 42


def test_an_extracted_core_without_a_probed_label_is_refused():
    with pytest.raises(esd.EsdError, match="xbi_enb"):
        esd.core_view(EXTRACTED.replace("xbi_enb", "net_7"))


def test_package_leaves_out_the_cells_that_signoff_supplies(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "iguma.spice").write_text(PACKAGE)
    monkeypatch.setattr(esd, "ROOT", tmp_path)
    text = esd.package(SCHEMATIC + ".subckt iguma_pad PAD VDD GND\n.ends\n")
    assert "* iguma_core.spice from signoff" in text and "* iguma_pad.spice from signoff" in text
    text = esd.package(SCHEMATIC)
    assert f".include {tmp_path / 'circuits' / 'iguma_pad.spice'}" in text


def test_the_clamp_wire_load_goes_with_the_clamp_schematic(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "iguma.spice").write_text(
        ".include iguma_clamp.spice\n.include iguma_clamp_wiring.spice\n" + PACKAGE)
    monkeypatch.setattr(esd, "ROOT", tmp_path)
    wiring = f".include {tmp_path / 'circuits' / 'iguma_clamp_wiring.spice'}"
    assert wiring in esd.package(SCHEMATIC)
    text = esd.package(SCHEMATIC + ".subckt iguma_clamp VDD GND TRIG\n.ends\n")
    assert wiring not in text and "* iguma_clamp.spice from signoff" in text
    assert ".subckt iguma_clamp_wiring VDD GND TRIG\n.ends iguma_clamp_wiring" in text


def test_self_heating_is_turned_off_in_every_npn13g2():
    text = esd.without_self_heating(EXTRACTED)
    assert sum(line.endswith(" selft=0") for line in text.splitlines()) == 2
    assert "sg13_lv_nmos w=4u l=0.25u selft" not in text
    with pytest.raises(esd.EsdError):
        esd.without_self_heating(".subckt x a b\n.ends\n")


# ---- record ----------------------------------------------------------------------------------
def write_record(folder, drop=None, garble=None):
    rows = []
    for case in esd.cases():
        if not case.applies:
            continue
        row = esd.figures(quiet_waves(), case)
        row.update(self_heating="on", first_stop_ns="")
        rows.append(row)
    rows = [r for r in rows if esd.case_key(r) != drop]
    if garble:
        rows[0]["vbe_q1_v"] = garble
    with open(folder / esd.RESULTS, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=esd.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    (folder / esd.RUN_NOTE).write_text(
        "corner = tt\ncore = extracted\ncells = iguma_core (extracted by Magic)\ncommit = 0000000\n"
        "changed = \ncases = 40\nfailed = 0\nseconds = 40\nparallel = 4\n")


def test_a_quiet_record_passes_every_case(tmp_path):
    write_record(tmp_path)
    rows = esd.read_results(tmp_path / esd.RESULTS)
    text = esd.table(rows, esd.read_note(tmp_path / esd.RUN_NOTE))
    assert "Every case passes." in text and text.count("| pass ") == 40 and "not run" in text


@pytest.mark.parametrize("drop, garble, words", [
    (("package", "EN", "-", "GND", "grounded"), None, "1 cases missing"),
    (("pairs", "RFIN", "+", "RFOUT", "floating"), None, "1 cases missing"),
    (None, "garbled", "not a number"),
])
def test_an_incomplete_or_garbled_record_fails(tmp_path, drop, garble, words):
    write_record(tmp_path, drop, garble)
    with pytest.raises(esd.EsdError, match=words):
        esd.read_results(tmp_path / esd.RESULTS)


def test_the_table_command_fails_without_a_run(tmp_path):
    run = subprocess.run([sys.executable, "-m", "iguma.esd", "table", "--runs", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and run.stdout == "" and "no such file" in run.stderr


def test_the_run_command_refuses_to_run_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "iguma.esd", "run"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and "runs under signoff" in run.stderr


def test_a_miss_is_written_with_its_cause(tmp_path):
    write_record(tmp_path)
    path = tmp_path / esd.RESULTS
    lines = path.read_text().splitlines()
    rows = list(csv.DictReader(lines))
    rows[0].update(vbe_q1_v="2.0000", causes="Q1 reverse base-emitter 2.00 V at 11.0 ns: emitter "
                                             "+0.00 V, base -2.00 V")
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=esd.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    text = esd.table(esd.read_results(path), esd.read_note(tmp_path / esd.RUN_NOTE))
    assert "1 of 40 cases miss" in text and "  - Q1 reverse base-emitter 2.00 V at 11.0 ns" in text
    assert text.count("| miss ") == 1


def test_cell_views_name_each_cell_once():
    text = "* iguma_core, extracted by Magic\n.subckt iguma_core\n.ends\n" \
           "* iguma_pad, extracted by the project\n* iguma_pad\n.subckt iguma_pad\n.ends\n"
    assert esd.cell_views(text) == ("iguma_core (extracted by Magic), "
                                    "iguma_pad (extracted by the project)")
    assert esd.cell_views("* iguma_core\n.subckt iguma_core\n.ends\n") == "iguma_core (schematic)"
