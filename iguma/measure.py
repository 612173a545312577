# ----------------------------------------------------------------------------------------------
# measure.py: S-parameter and noise figures from bench outputs
# ----------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

# ---- band and limits -------------------------------------------------------------------------
BAND           = (5.15e9, 5.85e9)                              # Hz
F_CENTRE       = 5.5e9                                         # Hz
F_SPOTS        = {"s21_0p9_db": 0.9e9, "s21_2p44_db": 2.44e9}  # Hz, out of band
STABILITY      = (0.1e9, 20e9)                                 # Hz, where K and mu must hold
TONES          = (5.49e9, 5.51e9)                              # Hz, two-tone, 20 MHz apart
TONE_WINDOW    = (50e-9, 150e-9)                               # s, two whole beat periods
TONE_POINTS    = 40000                                         # even resampling of the window
BAND_TOL       = 1e-9                                          # relative, for rounding in the file
STABILITY_TOL  = 0.01                                          # relative
MIN_POINTS     = 8                                             # fewer in a range: not measured
RS             = 50.0                                          # ohm, source and port reference
K_BOLTZMANN    = 1.380649e-23                                  # J/K
T0             = 290.0                                         # K, standard source temperature


class MeasureError(Exception):
    """A figure that cannot be measured: missing or garbled input, or data short of the band."""


# ---- checks ----------------------------------------------------------------------------------
def db20(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _finite(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}, not a number that can be judged")
    return figures


def _frequencies(f, where="data"):
    """f as floats, finite and strictly increasing."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) == 0:
        raise MeasureError(f"{where}: no data")
    if not np.all(np.isfinite(f)):
        raise MeasureError(f"{where}: a frequency is not finite")
    step = np.diff(f)
    if np.any(step <= 0):
        i = int(np.argmax(step <= 0))
        raise MeasureError(f"{where}: frequencies not increasing: {f[i + 1]:g} Hz after {f[i]:g} Hz")
    return f


def window(f, lo, hi, tol=BAND_TOL, what="the band"):
    """Mask of the points in [lo, hi]; the data must reach from lo to hi and hold MIN_POINTS in it."""
    if f[0] > lo * (1 + tol) or f[-1] < hi * (1 - tol):
        raise MeasureError(f"data from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz do not cover {what}, "
                           f"{lo / 1e9:g} to {hi / 1e9:g} GHz")
    inside = (f >= lo * (1 - tol)) & (f <= hi * (1 + tol))
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"{inside.sum()} points in {what}, {lo / 1e9:g} to {hi / 1e9:g} GHz; "
                           f"at least {MIN_POINTS} are needed")
    return inside


def interpolate(f, y, f0):
    """y at f0, linear between its neighbours; a complex y by its real and imaginary parts."""
    if np.iscomplexobj(y):
        return np.interp(f0, f, y.real) + 1j * np.interp(f0, f, y.imag)
    return np.interp(f0, f, y)


# ---- S-parameters ----------------------------------------------------------------------------
# s[..., i, j] is S(i+1)(j+1), as in scikit-rf
def _ports(s):
    s = np.asarray(s, dtype=complex)
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def rollett_k(s):
    s11, s12, s21, s22 = _ports(s)
    d = s11 * s22 - s12 * s21
    # K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))


def mu(s):
    """Edwards-Sinsky mu; mu > 1 alone means unconditionally stable."""
    s11, s12, s21, s22 = _ports(s)
    d = s11 * s22 - s12 * s21
    # mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


def _network(ntwk):
    f = _frequencies(ntwk.f, "S-parameters")
    s = np.asarray(ntwk.s, dtype=complex)
    if s.shape != (len(f), 2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape}, not a 2-port at {len(f)} frequencies")
    if not np.all(np.isfinite(s)):
        raise MeasureError("an S-parameter is not finite")
    return f, s


def band_figures(ntwk):
    f, s = _network(ntwk)
    inside = window(f, *BAND)
    s21 = db20(s[inside, 1, 0])
    return _finite({
        "s21_min_db": s21.min(),
        "s21_max_db": s21.max(),
        "s21_ripple_db": s21.max() - s21.min(),
        "s11_max_db": db20(s[inside, 0, 0]).max(),
        "s22_max_db": db20(s[inside, 1, 1]).max(),
        "s21_5p5_db": db20(interpolate(f, s[:, 1, 0], F_CENTRE)),
    })


def spot_figures(ntwk):
    """|S21| in dB at each of F_SPOTS, interpolated as a complex number."""
    f, s = _network(ntwk)
    figures = {}
    for name, f0 in F_SPOTS.items():
        if not f[0] <= f0 <= f[-1]:
            raise MeasureError(f"data from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz do not reach "
                               f"{f0 / 1e9:g} GHz for {name}")
        figures[name] = db20(interpolate(f, s[:, 1, 0], f0))
    return _finite(figures)


def stability_figures(ntwk):
    f, s = _network(ntwk)
    inside = window(f, *STABILITY, tol=STABILITY_TOL, what="the stability range")
    return _finite({"k_min": rollett_k(s[inside]).min(), "mu_min": mu(s[inside]).min()})


# ---- reading ---------------------------------------------------------------------------------
def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot be read: {e}") from e


def _numbers(line, where, count):
    fields = line.split()
    if len(fields) != count:
        raise MeasureError(f"{where}: {len(fields)} fields where {count} are expected")
    try:
        row = [float(x) for x in fields]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {line.strip()!r}") from None
    if not all(np.isfinite(row)):
        raise MeasureError(f"{where}: a value is not finite in {line.strip()!r}")
    return row


def read_touchstone(path):
    """A 2-port Touchstone 1.x file of S-parameters, 50 ohm ports, as a scikit-rf Network."""
    # Import late: the noise measurement need not wait for scikit-rf.
    import skrf

    path = Path(path)
    text = _read_text(path)
    if path.suffix.lower() != ".s2p":
        raise MeasureError(f"{path}: a 2-port Touchstone file is named *.s2p")

    # Check every line before scikit-rf reads the file: it drops rows out of frequency order
    # without a word, reads a file with no option line as GHz, and takes 'nan' for a number.
    options, freqs = 0, []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if options or freqs:
                raise MeasureError(f"{path}:{n}: a second option line, or one after the data")
            options += 1
            continue
        freqs.append(_numbers(line, f"{path}:{n}", 9)[0])  # f, then S11 S21 S12 S22 as pairs
    if not options:
        raise MeasureError(f"{path}: no option line (such as '# Hz S RI R 50')")
    _frequencies(freqs, str(path))

    try:
        ntwk = skrf.Network(str(path))
    except Exception as e:
        raise MeasureError(f"{path}: scikit-rf cannot read it: {e}") from e
    if ntwk.nports != 2 or len(ntwk.f) != len(freqs):
        raise MeasureError(f"{path}: scikit-rf read {ntwk.nports} ports at {len(ntwk.f)} frequencies, "
                           f"the file has 2 ports at {len(freqs)}")
    if not np.allclose(ntwk.z0, RS):
        raise MeasureError(f"{path}: reference impedance {np.unique(ntwk.z0)} ohm, not {RS:g} ohm")
    _network(ntwk)
    return ntwk


# ---- noise -----------------------------------------------------------------------------------
def read_noise(path):
    """(frequency, on, hmag) from an ngspice wrdata table, the columns found by their header names."""
    text = _read_text(path)
    lines = [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0][1].split()
    column = {}
    for name in ("frequency", "on", "hmag"):
        if names.count(name) != 1:
            raise MeasureError(f"{path}: header {' '.join(names)!r} does not name one column {name!r}")
        column[name] = names.index(name)
    rows = np.array([_numbers(line, f"{path}:{n}", len(names)) for n, line in lines[1:]])
    if len(rows) == 0:
        raise MeasureError(f"{path}: no data rows")
    freq, on, hmag = (rows[:, column[name]] for name in ("frequency", "on", "hmag"))
    _frequencies(freq, str(path))
    return freq, on, hmag


def noise_factor(on, hmag, rs=RS):
    on, hmag = np.asarray(on, dtype=float), np.asarray(hmag, dtype=float)
    if on.shape != hmag.shape or not np.all(np.isfinite(on)) or not np.all(np.isfinite(hmag)):
        raise MeasureError("output noise and gain are not finite columns of one length")
    if np.any(hmag <= 0):
        raise MeasureError(f"a gain |H| of {hmag[hmag <= 0][0]:g}, not positive")
    if np.any(on < 0):
        raise MeasureError(f"an output noise density of {on[on < 0][0]:g}, negative")
    # F = 1 + on^2 / (4 k T0 Rs |H|^2), point by point. The bench's source is noiseless, so its
    # noise is put back here at 290 K.
    return 1 + on ** 2 / (4 * K_BOLTZMANN * T0 * rs * hmag ** 2)


def noise_figure_db(freq, on, hmag, rs=RS):
    freq = _frequencies(freq, "noise")
    f_noise = noise_factor(on, hmag, rs)
    if f_noise.shape != freq.shape:
        raise MeasureError("noise columns of unequal length")
    inside = window(freq, *BAND)
    return _finite({
        "nf_max_db": 10 * np.log10(f_noise[inside].max()),
        "nf_5p5_db": 10 * np.log10(interpolate(freq, f_noise, F_CENTRE)),
    })


# ---- two-tone ------------------------------------------------------------------------------
def tone_amplitudes(t, v, freqs, window, points):
    """Peak amplitude of v at each frequency, over a window of whole periods resampled evenly."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a transient of unequal or too few columns")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("a transient value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("transient time does not increase")
    start, stop = window
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient from {t[0]:g} to {t[-1]:g} s does not cover the window "
                           f"{start:g} to {stop:g} s")
    span = stop - start
    for f in freqs:
        if abs(f * span - round(f * span)) > 1e-6:
            raise MeasureError(f"{f:g} Hz has no whole number of periods in {span:g} s")

    grid = start + span * np.arange(points) / points
    sample = np.interp(grid, t, v)
    return np.array([2 * abs(np.mean(sample * np.exp(-2j * np.pi * f * grid))) for f in freqs])


def dbm(amplitude, r):
    """Power of a sine of this peak amplitude into r, dBm."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("a tone of zero amplitude has no power in dBm")
    return 10 * np.log10(amplitude ** 2 / (2 * r) / 1e-3)


def iip3_sides(pin, fund_low, fund_high, im3_low, im3_high):
    """IIP3 at each input power, each side: Pin + (P_fund - P_IM3) / 2, the lower tone against
    2 f1 - f2 and the upper against 2 f2 - f1 (dBm)."""
    pin, fund_low, fund_high, im3_low, im3_high = (
        np.asarray(x, dtype=float) for x in (pin, fund_low, fund_high, im3_low, im3_high))
    if not pin.shape == fund_low.shape == fund_high.shape == im3_low.shape == im3_high.shape:
        raise MeasureError("two-tone columns of unequal length")
    for column in (pin, fund_low, fund_high, im3_low, im3_high):
        if not np.all(np.isfinite(column)):
            raise MeasureError("a two-tone value is not finite")
    return pin + (fund_low - im3_low) / 2, pin + (fund_high - im3_high) / 2


def iip3_figures(pin, fund_low, fund_high, im3_low, im3_high):
    """(IIP3 dBm, IM3 slope) of the worse side, IIP3 averaged over the input powers and the
    slope of IM3 against Pin by regression."""
    sides = iip3_sides(pin, fund_low, fund_high, im3_low, im3_high)
    pin = np.asarray(pin, dtype=float)
    if len(pin) < 2 or len(np.unique(pin)) != len(pin):
        raise MeasureError("the IM3 slope needs two or more distinct input powers")
    iip3 = [side.mean() for side in sides]
    slopes = [np.polyfit(pin, im3, 1)[0] for im3 in (im3_low, im3_high)]
    worse = int(np.argmin(iip3))
    return iip3[worse], slopes[worse]


def compression_point(pin, gain, drop=1.0):
    """Input power at which the gain has fallen by drop from its first (small-signal) value."""
    pin, gain = np.asarray(pin, dtype=float), np.asarray(gain, dtype=float)
    if pin.shape != gain.shape or len(pin) < 2:
        raise MeasureError("a compression sweep needs two or more points of equal columns")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(gain)):
        raise MeasureError("a compression value is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers not increasing")
    loss = gain[0] - gain
    past = np.nonzero(loss >= drop)[0]
    if len(past) == 0:
        raise MeasureError(f"the gain falls {loss.max():.2f} dB at most, not {drop:g} dB")
    k = past[0]
    return float(np.interp(drop, loss[k - 1:k + 1], pin[k - 1:k + 1]))


def two_tone_figures(t, emf, out, window=TONE_WINDOW, points=TONE_POINTS):
    """IIP3 of the worse IM3 side from one two-tone run, with the tones' input power read from
    the source's EMF (available power, (EMF / 2)^2 / 2 Rs) and how far under the intercept it is."""
    f1, f2 = TONES
    source = tone_amplitudes(t, emf, [f1, f2], window, points)
    output = tone_amplitudes(t, out, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], window, points)
    pin = dbm(source / 2, RS)
    if abs(pin[0] - pin[1]) > 0.1:
        raise MeasureError(f"tones of {pin[0]:.2f} and {pin[1]:.2f} dBm, not equal")
    pin = pin.mean()
    fund_low, fund_high, im3_low, im3_high = dbm(output, RS)
    sides = iip3_sides(pin, fund_low, fund_high, im3_low, im3_high)
    iip3 = float(min(sides))
    return _finite({
        "iip3_dbm": iip3,
        "pin_dbm": pin,
        "backoff_db": iip3 - pin,
        "gain_db": (fund_low + fund_high) / 2 - pin,
    })


def read_transient(path, columns):
    """Rows of an ngspice wrdata table without a header: time and columns - 1 vectors."""
    text = _read_text(path)
    rows = [_numbers(line, f"{path}:{n}", columns)
            for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return np.array(rows).T


# ---- figures of each bench -------------------------------------------------------------------
def sparam_figures(path):
    ntwk = read_touchstone(path)
    return {**band_figures(ntwk), **spot_figures(ntwk), **stability_figures(ntwk)}


def noise_figures(path):
    return noise_figure_db(*read_noise(path))


def two_tone_file_figures(path):
    t, emf, out = read_transient(path, 3)
    return two_tone_figures(t, emf, out)


def print_figures(figures):
    """Figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")


# ---- command ---------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguma.measure",
                                     description="Iguma LNA figures from a bench's output.")
    parser.add_argument("bench", choices=("sparam", "noise", "twotone"))
    parser.add_argument("file", nargs="?",
                        help="default $SIGNOFF_DIR/sparam.s2p, noise.dat or twotone_bypass.dat")
    args = parser.parse_args(argv)
    measure, default = {"sparam": (sparam_figures, "sparam.s2p"),
                        "noise": (noise_figures, "noise.dat"),
                        "twotone": (two_tone_file_figures, "twotone_bypass.dat")}[args.bench]

    try:
        path = args.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
            path = Path(os.environ["SIGNOFF_DIR"]) / default
        figures = measure(path)
    except MeasureError as e:
        print(f"iguma.measure {args.bench}: error: {e}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
