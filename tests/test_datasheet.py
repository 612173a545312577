# ----------------------------------------------------------------------------------------------
# test_datasheet.py: the two-tone plot against a known cubic
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

from iguma.datasheet import TWOTONE_COLUMNS, plot_twotone
from iguma.measure import MeasureError

GAIN_DB   = 14.0
IIP3_DBM  = -2.0
PIN_DBM   = (-40.0, -35.0, -30.0)


# ---- a cubic amplifier in two tones ----------------------------------------------------------
def cubic_twotone(pin_dbm, gain_db=GAIN_DB, iip3_dbm=IIP3_DBM, samples=4096, bins=(100, 102)):
    """Rows of the two-tone CSV, from the spectrum of y = a1 x - a3 x^3 in power-wave units."""
    # x and y in sqrt(W); a tone of amplitude A carries A^2 / 2. Without compression, IM3 meets
    # the fundamental at A^2 = 4 a1 / (3 a3), which is the IIP3 per tone.
    a1 = 10 ** (gain_db / 20)
    a3 = 4 * a1 / (3 * 2 * 10 ** ((iip3_dbm - 30) / 10))
    n = np.arange(samples)
    rows = []
    for p in pin_dbm:
        amplitude = np.sqrt(2 * 10 ** ((p - 30) / 10))
        x = amplitude * sum(np.cos(2 * np.pi * k * n / samples) for k in bins)
        y = a1 * x - a3 * x ** 3
        spectrum = np.abs(np.fft.rfft(y)) * 2 / samples
        low, high = bins
        rows.append((p, *(dbm(spectrum[k]) for k in (low, high, 2 * low - high, 2 * high - low))))
    return rows


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 2) + 30


def write_csv(path, rows, header=",".join(TWOTONE_COLUMNS)):
    path.write_text("\n".join([header, *(",".join(f"{v:.6f}" for v in r) for r in rows)]) + "\n")
    return path


# ---- known answers ---------------------------------------------------------------------------
def test_cubic_intercept(tmp_path):
    csv_path = write_csv(tmp_path / "twotone.csv", cubic_twotone(PIN_DBM))
    png = tmp_path / "twotone.png"
    figures = plot_twotone(csv_path, png, "cubic")
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    assert figures["oip3_dbm"] == pytest.approx(IIP3_DBM + GAIN_DB, abs=0.1)
    assert 0 < png.stat().st_size < 150e3


def test_worse_side_sets_iip3(tmp_path):
    rows = [(p, fl, fh, lo, hi + 2) for p, fl, fh, lo, hi in cubic_twotone(PIN_DBM)]
    figures = plot_twotone(write_csv(tmp_path / "twotone.csv", rows), tmp_path / "t.png", "cubic")
    assert figures["worse"] == "im3_high_dbm"
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM - 1, abs=0.05)


# ---- bad inputs ------------------------------------------------------------------------------
def test_compressed_points_refused(tmp_path):
    csv_path = write_csv(tmp_path / "twotone.csv", cubic_twotone((-12.0, -8.0, -4.0)))
    with pytest.raises(MeasureError, match="not small-signal"):
        plot_twotone(csv_path, tmp_path / "t.png", "cubic")


def test_header_and_rows_checked(tmp_path):
    rows = cubic_twotone(PIN_DBM)
    with pytest.raises(MeasureError, match="header"):
        plot_twotone(write_csv(tmp_path / "a.csv", rows, "pin,fund_low,fund_high,im3_low,im3_high"),
                     tmp_path / "a.png", "cubic")
    with pytest.raises(MeasureError, match="at least 3"):
        plot_twotone(write_csv(tmp_path / "b.csv", rows[:2]), tmp_path / "b.png", "cubic")
    with pytest.raises(MeasureError, match="no such file"):
        plot_twotone(tmp_path / "missing.csv", tmp_path / "c.png", "cubic")
