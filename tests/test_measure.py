# ----------------------------------------------------------------------------------------------
# test_measure.py: known answers and bad inputs for iguma.measure
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iguma.measure import (MeasureError, band_figures, noise_figure_db, noise_figures, read_noise,
                           read_touchstone, sparam_figures, spot_figures, stability_figures,
                           read_transient, two_tone_figures, two_tone_file_figures)

ROOT          = Path(__file__).resolve().parents[1]
CASES         = ROOT / "tests" / "cases"
K_B, T0, RS   = 1.380649e-23, 290.0, 50.0
NAMES_SPARAM  = ["s21_min_db", "s21_max_db", "s21_ripple_db", "s11_max_db", "s22_max_db",
                 "s21_5p5_db", "s21_0p9_db", "s21_2p44_db", "k_min", "mu_min"]


# ---- runs and files --------------------------------------------------------------------------
def cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "iguma.measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def ngspice(deck, folder, text=None):
    """A deck from tests/cases, or its edited text, run in folder as the benches are: ngspice -b."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the known-answer decks cannot run")
    (folder / deck).write_text((CASES / deck).read_text() if text is None else text)
    run = subprocess.run([exe, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"ngspice -b {deck} failed:\n{run.stdout}\n{run.stderr}"


def write_s2p(path, ghz, s):
    """A Touchstone file in ngspice's wrs2p form; s[n, i, j] is S(i+1)(j+1) at ghz[n]."""
    lines = ["!2-port S-parameter file", "!Title: written by tests/test_measure.py", "# Hz S RI R 50",
             "!freq  ReS11  ImS11  ReS21  ImS21  ReS12  ImS12  ReS22  ImS22"]
    for g, m in zip(ghz, s):
        parts = [x for c in (m[0, 0], m[1, 0], m[0, 1], m[1, 1]) for x in (c.real, c.imag)]
        lines.append(f" {g * 1e9:.9e}" + "".join(f"  {x: .12e}" for x in parts))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_noise(path, freq, on, hmag, header=" frequency       on              hmag"):
    rows = [f" {f:.9e}  {o:.12e}  {h:.12e}" for f, o, h in zip(freq, on, hmag)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def fails(run, *words):
    """Status 2, nothing on stdout, and the reason on stderr."""
    assert run.returncode == 2, run
    assert run.stdout == ""
    message = run.stderr.lower()
    assert "error" in message and all(w.lower() in message for w in words), run.stderr


# ---- noise figure ----------------------------------------------------------------------------

def test_pad_noise_figure_from_ngspice(tmp_path):
    ngspice("pad_noise.sp", tmp_path)
    figures = noise_figures(tmp_path / "noise.dat")
    # matched pad of L = 10^0.6 = 3.981 at 358.15 K: F = 1 + 2.981 * 1.235 = 4.6813, NF = 6.7040 dB
    nf = 10 * math.log10(1 + (10 ** 0.6 - 1) * 358.15 / 290)
    assert nf == pytest.approx(6.7040, abs=1e-4)
    assert figures["nf_5p5_db"] == pytest.approx(nf, abs=0.02)
    assert figures["nf_max_db"] == pytest.approx(nf, abs=0.02)


def test_pad_noise_counts_a_noisy_load(tmp_path):
    deck = (CASES / "pad_noise.sp").read_text()
    noisy = re.sub(r"^(RL\s.*?)\s+noisy=0", r"\1", deck, flags=re.M)
    assert noisy != deck
    ngspice("pad_noise.sp", tmp_path, noisy)
    assert noise_figures(tmp_path / "noise.dat")["nf_5p5_db"] > 6.7040 + 1.0


# in-band points without 5.5 GHz, and one point each side of the band
NOISE_GHZ = [5.0, 5.15, 5.25, 5.35, 5.45, 5.55, 5.65, 5.75, 5.85, 6.0]
F_FALLING = [3.0, 2.8, 2.6, 2.5, 2.4, 2.3, 2.2, 2.1]   # worst at 5.15 GHz


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_noise_figure_of_known_factors(tmp_path, order):
    f_band = F_FALLING if order == "worst_first" else F_FALLING[::-1]
    factor = np.array([9.0, *f_band, 9.0])            # out of band: much worse, and not counted
    hmag = np.linspace(2.0, 6.5, len(factor))        # a gain that changes, so on alone is wrong
    on = np.sqrt((factor - 1) * 4 * K_B * T0 * RS) * hmag
    figures = noise_figure_db(*read_noise(write_noise(tmp_path / "noise.dat", np.array(NOISE_GHZ) * 1e9, on, hmag)))
    assert figures["nf_max_db"] == pytest.approx(4.7712, abs=1e-4)     # 10 log10 3.0
    # F at 5.5 GHz = (2.5 + 2.4) / 2 = 2.45 -> 3.8917 dB (the mean of the dB values would be 3.8908)
    assert figures["nf_5p5_db"] == pytest.approx(10 * math.log10(2.45), abs=1e-6)
    assert figures["nf_5p5_db"] == pytest.approx(3.8917, abs=1e-4)


def test_noise_columns_found_by_name(tmp_path):
    freq = np.array(NOISE_GHZ) * 1e9
    factor = np.full(len(freq), 2.0)
    hmag = np.full(len(freq), 4.0)
    on = np.sqrt((factor - 1) * 4 * K_B * T0 * RS) * hmag
    rows = [f"{h:.12e} {f:.9e} {o:.12e}" for f, o, h in zip(freq, on, hmag)]
    (tmp_path / "noise.dat").write_text("hmag frequency on\n" + "\n".join(rows) + "\n")
    assert noise_figures(tmp_path / "noise.dat")["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


# ---- stability of fixed two-ports ------------------------------------------------------------

def test_stable_two_port():
    # S11 = 0.3+0.4j, S21 = 3+4j, S12 = 0.02j, S22 = 0.1-0.2j
    # S12 S21 = 0.02j (3+4j) = -0.08+0.06j, |S12 S21| = 0.1
    # S11 S22 = (0.3+0.4j)(0.1-0.2j) = 0.11-0.02j;  D = 0.11-0.02j - (-0.08+0.06j) = 0.19-0.08j
    # |S11|^2 = 0.25, |S22|^2 = 0.05, |D|^2 = 0.0361 + 0.0064 = 0.0425
    # K = (1 - 0.25 - 0.05 + 0.0425) / (2 * 0.1) = 0.7425 / 0.2 = 3.7125
    # D conj(S11) = (0.19-0.08j)(0.3-0.4j) = 0.025-0.1j;  |S22 - D conj(S11)| = |0.075-0.1j| = 0.125
    # mu = (1 - 0.25) / (0.125 + 0.1) = 0.75 / 0.225 = 3.3333
    ntwk = read_touchstone(CASES / "stable.s2p")
    assert stability_figures(ntwk) == pytest.approx({"k_min": 3.7125, "mu_min": 3.3333}, abs=1e-4)
    band = band_figures(ntwk)
    assert band["s21_min_db"] == pytest.approx(13.9794, abs=1e-4)    # 20 log10 5
    assert band["s21_max_db"] == pytest.approx(13.9794, abs=1e-4)
    assert band["s21_ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert band["s21_5p5_db"] == pytest.approx(13.9794, abs=1e-4)    # 5.5 GHz is a point
    assert band["s11_max_db"] == pytest.approx(-6.0206, abs=1e-4)    # 20 log10 0.5
    assert band["s22_max_db"] == pytest.approx(-13.0103, abs=1e-4)   # 10 log10 0.05


def test_potentially_unstable_two_port():
    # S11 = 0.8, S21 = 2, S12 = 0.1, S22 = 0.6j
    # S12 S21 = 0.2;  D = 0.8 * 0.6j - 0.2 = -0.2+0.48j, |D|^2 = 0.04 + 0.2304 = 0.2704
    # K = (1 - 0.64 - 0.36 + 0.2704) / (2 * 0.2) = 0.2704 / 0.4 = 0.6760
    # D conj(S11) = -0.16+0.384j;  |S22 - D conj(S11)| = |0.16+0.216j| = sqrt(0.072256) = 0.26880
    # mu = (1 - 0.64) / (0.26880 + 0.2) = 0.36 / 0.46880 = 0.76791
    figures = stability_figures(read_touchstone(CASES / "potentially_unstable.s2p"))
    assert figures == pytest.approx({"k_min": 0.6760, "mu_min": 0.7679}, abs=1e-4)


def swapped(tmp_path, case, a, b):
    """The case with two S-parameters exchanged, written and read back as a file."""
    ntwk = read_touchstone(CASES / case)
    s = ntwk.s.copy()
    s[:, a[0], a[1]], s[:, b[0], b[1]] = ntwk.s[:, b[0], b[1]], ntwk.s[:, a[0], a[1]]
    return read_touchstone(write_s2p(tmp_path / "swapped.s2p", ntwk.f / 1e9, s))


def test_swapping_s12_and_s21(tmp_path):
    # K and mu hold only the product S12 S21: unchanged.  S21 is now 0.02j: 20 log10 0.02 = -33.9794 dB
    ntwk = swapped(tmp_path, "stable.s2p", (0, 1), (1, 0))
    assert stability_figures(ntwk) == pytest.approx({"k_min": 3.7125, "mu_min": 3.3333}, abs=1e-4)
    assert band_figures(ntwk)["s21_min_db"] == pytest.approx(-33.9794, abs=1e-4)
    assert band_figures(ntwk)["s21_5p5_db"] == pytest.approx(-33.9794, abs=1e-4)


def test_swapping_s11_and_s22(tmp_path):
    # K is symmetric in the ports: 3.7125 again.  mu takes the port-2 form now:
    # D conj(S22) = (0.19-0.08j)(0.1+0.2j) = 0.035+0.03j;  |S11 - D conj(S22)| = |0.265+0.37j| = 0.45511
    # mu' = (1 - 0.05) / (0.45511 + 0.1) = 0.95 / 0.55511 = 1.7114
    ntwk = swapped(tmp_path, "stable.s2p", (0, 0), (1, 1))
    assert stability_figures(ntwk) == pytest.approx({"k_min": 3.7125, "mu_min": 1.7114}, abs=1e-4)
    band = band_figures(ntwk)
    assert band["s11_max_db"] == pytest.approx(-13.0103, abs=1e-4)
    assert band["s22_max_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_swapping_ports_of_the_unstable_case(tmp_path):
    # D conj(S22) = (-0.2+0.48j)(-0.6j) = 0.288+0.12j;  |S11 - D conj(S22)| = |0.512-0.12j| = 0.52587
    # mu' = (1 - 0.36) / (0.52587 + 0.2) = 0.64 / 0.72587 = 0.8817
    ntwk = swapped(tmp_path, "potentially_unstable.s2p", (0, 0), (1, 1))
    assert stability_figures(ntwk) == pytest.approx({"k_min": 0.6760, "mu_min": 0.8817}, abs=1e-4)


def test_ngspice_touchstone_columns(tmp_path):
    # tests/cases/gain_sparam.sp: S11 = 1/3, S21 = -10/3, S12 = 0, S22 = 1/2 (worked in the deck)
    ngspice("gain_sparam.sp", tmp_path)
    ntwk = read_touchstone(tmp_path / "sparam.s2p")
    assert len(ntwk.f) == 21 and ntwk.f[0] == 5e9 and ntwk.f[-1] == 6e9
    for (i, j), value in {(0, 0): 1 / 3, (1, 0): -10 / 3, (0, 1): 0.0, (1, 1): 0.5}.items():
        assert np.allclose(ntwk.s[:, i, j], value, atol=1e-6), (i, j)
    band = band_figures(ntwk)
    assert band["s21_min_db"] == pytest.approx(10.4576, abs=1e-4)     # 20 log10 (10/3)
    assert band["s11_max_db"] == pytest.approx(-9.5424, abs=1e-4)     # 20 log10 (1/3)
    assert band["s22_max_db"] == pytest.approx(-6.0206, abs=1e-4)     # 20 log10 (1/2)


# ---- band figures, extremes at either edge ---------------------------------------------------

BAND_GHZ        = [5.0, 5.15, 5.25, 5.35, 5.45, 5.55, 5.65, 5.75, 5.85, 6.0]
S21_RISING_DB   = [15.0, 15.2, 15.3, 15.5, 15.6, 15.7, 15.9, 16.0]
S11_FALLING_DB  = [-8.0, -9.0, -10.0, -11.0, -12.0, -13.0, -14.0, -15.0]


def band_case(tmp_path, rising):
    s21 = S21_RISING_DB if rising else S21_RISING_DB[::-1]
    s11 = S11_FALLING_DB if rising else S11_FALLING_DB[::-1]
    s21_db = np.array([10.0, *s21, 20.0])     # out of band: beyond both in-band extremes
    s11_db = np.array([-3.0, *s11, -3.0])
    s22_db = s11_db[::-1] - 2.0
    phase = np.radians(-40.0 * np.arange(len(BAND_GHZ)))
    s = np.zeros((len(BAND_GHZ), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(1j * phase)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(0.5j * phase)
    s[:, 1, 1] = 10 ** (s22_db / 20)
    s[:, 0, 1] = 0.01
    return s, write_s2p(tmp_path / "band.s2p", BAND_GHZ, s)


@pytest.mark.parametrize("rising", [True, False], ids=["s21_least_first", "s21_least_last"])
def test_band_figures(tmp_path, rising):
    s, path = band_case(tmp_path, rising)
    band = band_figures(read_touchstone(path))
    assert band["s21_min_db"] == pytest.approx(15.0, abs=1e-6)
    assert band["s21_max_db"] == pytest.approx(16.0, abs=1e-6)
    assert band["s21_ripple_db"] == pytest.approx(1.0, abs=1e-6)
    assert band["s11_max_db"] == pytest.approx(-8.0, abs=1e-6)
    assert band["s22_max_db"] == pytest.approx(-10.0, abs=1e-6)      # at the edge opposite S11's
    # 5.5 GHz lies halfway between 5.45 and 5.55 GHz: the mean of the complex S21 there
    assert band["s21_5p5_db"] == pytest.approx(20 * math.log10(abs((s[4, 1, 0] + s[5, 1, 0]) / 2)), abs=1e-6)
    assert band["s21_5p5_db"] < (15.5 + 15.6) / 2 - 0.01     # 40 degrees apart: less than the mean of the dB


@pytest.mark.parametrize("rising", [True, False], ids=["s21_rising", "s21_falling"])
def test_out_of_band_spots(tmp_path, rising):
    ghz = [0.1, 0.8, 1.0, 2.4, 2.48, 5.15, 5.5, 5.85, 20.0]
    s21_db = np.array([-30.0, -10.0, -6.0, -3.0, -1.0, 15.0, 16.0, 15.0, -20.0])
    if not rising:
        s21_db[1:5] = s21_db[1:5][::-1]
    s = np.zeros((len(ghz), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 1] = 0.01
    spots = spot_figures(read_touchstone(write_s2p(tmp_path / "spots.s2p", ghz, s)))
    # both spots halfway between two points, S21 real: the mean of the magnitudes
    first, second = (-10.0, -6.0), (-3.0, -1.0)
    if not rising:
        first, second = (-1.0, -3.0), (-6.0, -10.0)
    assert spots["s21_0p9_db"] == pytest.approx(20 * math.log10(sum(10 ** (x / 20) for x in first) / 2), abs=1e-6)
    assert spots["s21_2p44_db"] == pytest.approx(20 * math.log10(sum(10 ** (x / 20) for x in second) / 2), abs=1e-6)


def test_out_of_band_spot_not_reached(tmp_path):
    ghz = [1.0, 2.0, 5.15, 5.5, 5.85, 20.0]
    s = np.zeros((len(ghz), 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    with pytest.raises(MeasureError, match="0.9 GHz"):
        spot_figures(read_touchstone(write_s2p(tmp_path / "short.s2p", ghz, s)))


def test_sparam_cli(tmp_path):
    run = cli("sparam", str(CASES / "stable.s2p"))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES_SPARAM
    values = {}
    for line in lines:
        assert re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+(e[+-]\d+)?", line), line
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values == pytest.approx(sparam_figures(CASES / "stable.s2p"))
    assert values["k_min"] == pytest.approx(3.7125, abs=1e-4)


def test_cli_default_files(tmp_path):
    shutil.copy(CASES / "stable.s2p", tmp_path / "sparam.s2p")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    run = cli("sparam", env=env)
    assert run.returncode == 0 and "mu_min = 3.333" in run.stdout, run.stderr
    fails(cli("noise", env=env), "noise.dat", "no such file")
    fails(cli("sparam", env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}), "SIGNOFF_DIR")


# ---- inputs that must fail -------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_touchstone(tmp_path / "none.s2p")
    with pytest.raises(MeasureError, match="no such file"):
        read_noise(tmp_path / "none.dat")
    fails(cli("sparam", str(tmp_path / "none.s2p")), "none.s2p", "no such file")
    fails(cli("noise", str(tmp_path / "none.dat")), "none.dat", "no such file")


def garble(tmp_path, old, new, source="stable.s2p", count=1):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / "garbled.s2p"
    path.write_text(text.replace(old, new, count))
    return path


STABLE_5P5 = (" 5.500000e+09   3.000000e-01   4.000000e-01   3.000000e+00   4.000000e+00"
              "   0.000000e+00   2.000000e-02   1.000000e-01  -2.000000e-01")


@pytest.mark.parametrize("old, new, words", [
    (STABLE_5P5, " ".join(STABLE_5P5.split()[:7]), "7 fields where 9"),             # row cut short
    (STABLE_5P5, STABLE_5P5.replace("3.000000e+00", "three"), "not a number"),    # text in a field
    (STABLE_5P5, STABLE_5P5.replace("4.000000e-01", "nan", 1), "not finite"),
    (STABLE_5P5, STABLE_5P5.replace("3.000000e+00", "inf"), "not finite"),
    (STABLE_5P5, STABLE_5P5.replace("5.500000e+09", "5.400000e+09"), "not increasing"),
    (STABLE_5P5, STABLE_5P5 + "\n 1.0", "1 fields where 9"),                      # a line wrapped
    ("# Hz S RI R 50\n", "", "no option line"),                                   # would be read as GHz
    ("# Hz S RI R 50\n", "# Hz S RI R 75\n", "reference impedance"),
    ("!Title", "Title", "fields where 9"),                                        # comment mark lost
])
def test_garbled_touchstone(tmp_path, old, new, words):
    path = garble(tmp_path, old, new)
    with pytest.raises(MeasureError, match=words):
        sparam_figures(path)
    fails(cli("sparam", str(path)), str(path), words)


def test_touchstone_named_otherwise(tmp_path):
    path = tmp_path / "sparam.txt"
    shutil.copy(CASES / "stable.s2p", path)
    fails(cli("sparam", str(path)), "*.s2p")


def rows_of(ghz_list):
    """A stable.s2p row at each frequency."""
    return "\n".join(STABLE_5P5.replace("5.500000e+09", f"{g * 1e9:e}") for g in ghz_list)


def short_of(tmp_path, ghz_list):
    text = (CASES / "stable.s2p").read_text().split("!freq")[0]
    path = tmp_path / "short.s2p"
    path.write_text(text + rows_of(ghz_list) + "\n")
    return path


FILL = [0.1, 1, 2, 5.15, 5.25, 5.35, 5.45, 5.55, 5.65, 5.75, 5.85, 10, 15]


@pytest.mark.parametrize("ghz, words", [
    ([5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 5.8, 5.9, 6.0], "do not cover the band"),
    ([5.0, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 5.8, 5.84], "do not cover the band"),
    ([5.0, 5.15, 5.3, 5.5, 5.7, 5.85, 6.0], "at least 8"),                # covered, too few points
    ([0.102] + FILL[1:] + [20], "stability range"),                       # starts 2 % late
    (FILL + [19.7], "stability range"),                                   # stops 1.5 % early
])
def test_ranges_not_covered(tmp_path, ghz, words):
    path = short_of(tmp_path, ghz)
    with pytest.raises(MeasureError, match=words):
        sparam_figures(path)
    fails(cli("sparam", str(path)), words)


def test_stability_range_within_one_percent(tmp_path):
    path = short_of(tmp_path, [0.1009] + FILL[1:] + [19.85])
    assert sparam_figures(path)["k_min"] == pytest.approx(3.7125, abs=1e-4)


def good_noise_lines():
    freq = np.array(NOISE_GHZ) * 1e9
    hmag = np.full(len(freq), 4.0)
    on = np.sqrt(4 * K_B * T0 * RS) * hmag
    return [f" {f:.9e}  {o:.12e}  {h:.12e}" for f, o, h in zip(freq, on, hmag)]


@pytest.mark.parametrize("edit, words", [
    (lambda h, r: ("frequency onoise hmag", r), "'on'"),                       # missing column
    (lambda h, r: ("frequency on on hmag", [x + " 1.0" for x in r]), "'on'"),  # column twice
    (lambda h, r: (h, r[:4] + [r[4].replace("e-", "x-", 1)] + r[5:]), "not a number"),
    (lambda h, r: (h, r[:4] + [r[4].rsplit(None, 1)[0]] + r[5:]), "2 fields where 3"),
    (lambda h, r: (h, r[:4] + [r[4] + " 1.0"] + r[5:]), "4 fields where 3"),
    (lambda h, r: (h, r[:4] + [" 5.45e9 nan 4.0"] + r[5:]), "not finite"),
    (lambda h, r: (h, r[:4] + [" 5.45e9 1e-9 inf"] + r[5:]), "not finite"),
    (lambda h, r: (h, r[:4] + [" 5.45e9 1e-9 0.0"] + r[5:]), "not positive"),
    (lambda h, r: (h, r[:4] + [" 5.45e9 1e-9 -4.0"] + r[5:]), "not positive"),
    (lambda h, r: (h, r[:4] + [" 5.45e9 -1e-9 4.0"] + r[5:]), "negative"),
    (lambda h, r: (h, [r[0], r[2], r[1], *r[3:]]), "not increasing"),
    (lambda h, r: (h, r[:1] + r[2:-2]), "do not cover the band"),              # 5.15 and 5.85 GHz gone
    (lambda h, r: (h, []), "no data"),
])
def test_garbled_noise(tmp_path, edit, words):
    header, rows = edit(" frequency       on              hmag", good_noise_lines())
    path = tmp_path / "noise.dat"
    path.write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(MeasureError, match=words):
        noise_figures(path)
    fails(cli("noise", str(path)), words)


def test_good_noise_lines_pass(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("\n".join([" frequency       on              hmag", *good_noise_lines()]) + "\n")
    assert noise_figures(path)["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)   # F = 2


# ---- two-tone through the bypass -------------------------------------------------------------
F1, F2 = 5.49e9, 5.51e9


def bypass_two_tone(amplitude, a1=0.5, a3=-0.05, im3_low=0.0, im3_high=0.0, points=120000):
    """EMF and output of y = a1 x + a3 x^3, x the matched input (EMF / 2) of two tones of this
    peak amplitude, with extra IM3 lines of given amplitude added at 2 f1 - f2 and 2 f2 - f1."""
    t = np.sort(np.r_[np.linspace(0, 151e-9, points), 100.0123e-9])   # uneven steps
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    y = a1 * x + a3 * x ** 3
    y += im3_low * np.cos(2 * np.pi * (2 * F1 - F2) * t) + im3_high * np.cos(2 * np.pi * (2 * F2 - F1) * t)
    return t, 2 * x, y


def test_two_tone_of_a_known_cubic():
    # IIP3 amplitude of y = a1 x + a3 x^3: A^2 = 4/3 |a1 / a3|, as power into 50 ohm at the input
    a = 0.05
    figures = two_tone_figures(*bypass_two_tone(a))
    expected = 10 * np.log10(4 / 3 * 0.5 / 0.05 / (2 * RS) / 1e-3)
    pin = 10 * np.log10(a ** 2 / (2 * RS) / 1e-3)
    assert figures["pin_dbm"] == pytest.approx(pin, abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["backoff_db"] == pytest.approx(expected - pin, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.5 - 9 / 4 * 0.05 * a ** 2), abs=1e-3)


@pytest.mark.parametrize("low_worse", [True, False])
def test_two_tone_takes_the_worse_side_in_both_orders(low_worse):
    # The cubic's IM3, 0.75 |a3| A^3 = 1.9e-5 at A = 0.08, in phase with -cos; 4e-5 more on one
    # side lowers that side's intercept by 10 log10(3.1), 4.9 dB.
    a, extra = 0.08, 4e-5
    low, high = (-extra, 0.0) if low_worse else (0.0, -extra)
    worse = two_tone_figures(*bypass_two_tone(a, im3_low=low, im3_high=high))
    plain = two_tone_figures(*bypass_two_tone(a))
    im3 = 0.75 * 0.05 * a ** 3
    drop = 10 * np.log10((im3 + extra) / im3)
    assert worse["iip3_dbm"] == pytest.approx(plain["iip3_dbm"] - drop, abs=0.05)


def test_two_tone_file(tmp_path):
    t, emf, out = bypass_two_tone(0.05, points=60000)
    path = tmp_path / "twotone_bypass.dat"
    np.savetxt(path, np.c_[t, emf, out])
    assert two_tone_file_figures(path) == pytest.approx(two_tone_figures(t, emf, out))
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    run = cli("twotone", env=env)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == \
        ["iip3_dbm", "pin_dbm", "backoff_db", "gain_db"]


def test_two_tone_refuses_bad_input(tmp_path):
    t, emf, out = bypass_two_tone(0.05, points=60000)
    with pytest.raises(MeasureError, match="no such file"):
        read_transient(tmp_path / "none.dat", 3)
    path = tmp_path / "garbled.dat"
    rows = [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, emf, out)]
    path.write_text("\n".join(rows[:100] + [rows[100].replace("e", "x", 1)] + rows[101:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        two_tone_file_figures(path)
    path.write_text("\n".join(rows[:100] + [rows[100] + " 1.0"] + rows[101:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        two_tone_file_figures(path)
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        two_tone_file_figures(path)
    short = t < 120e-9
    with pytest.raises(MeasureError, match="does not cover"):
        two_tone_figures(t[short], emf[short], out[short])
    with pytest.raises(MeasureError, match="not equal"):
        two_tone_figures(t, emf + 0.05 * np.cos(2 * np.pi * F1 * t), out)
    fails(cli("twotone", str(tmp_path / "none.dat")), "none.dat", "no such file")
