# ----------------------------------------------------------------------------------------------
# fit.py: the stage model's elements from DC and S-parameter data
# ----------------------------------------------------------------------------------------------
from dataclasses import dataclass, fields

import numpy as np

TAYLOR_DEGREE  = 5         # fit degree; the first three Taylor terms are kept
MIN_SAMPLES    = 9         # DC points at least, for a degree-5 fit with spare
Q1_FIT_RMS     = 0.05      # relative rms misfit of Q1's Y above which the fit fails
M1_FIT_RMS     = 0.05      # the same for M1


class FitError(Exception):
    """Data that cannot be fitted: missing, garbled, too few points or a fit that misses."""


def _array(x, name, ndim=1):
    try:
        a = np.asarray(x, dtype=complex if np.iscomplexobj(x) else float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if a.ndim != ndim or a.size == 0:
        raise FitError(f"{name}: expected {ndim}-D data, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise FitError(f"{name}: a value is not finite")
    return a


# ---- Taylor coefficients at the bias point ---------------------------------------------------
def taylor(x, y, x0, degree=TAYLOR_DEGREE):
    """(y0, c1, c2, c3) of y = y0 + c1 d + c2 d^2 + c3 d^3 + ..., d = x - x0, by least squares."""
    x, y = _array(x, "x"), _array(y, "y")
    if x.shape != y.shape:
        raise FitError(f"x and y of unequal length ({len(x)} and {len(y)})")
    if len(x) < max(MIN_SAMPLES, degree + 2):
        raise FitError(f"{len(x)} samples; at least {max(MIN_SAMPLES, degree + 2)} are needed")
    if not x.min() < x0 < x.max():
        raise FitError(f"bias point {x0:g} is not inside the swept range {x.min():g} to {x.max():g}")

    # Scale the offset to about 1 so that the normal equations stay well conditioned.
    span = np.max(np.abs(x - x0))
    c = np.polynomial.polynomial.polyfit((x - x0) / span, y, degree)
    return c[0], c[1] / span, c[2] / span ** 2, c[3] / span ** 3


# ---- S to Y ----------------------------------------------------------------------------------
def s_to_y(s, z0=50.0):
    """Y of an N-port from S (frequency first), equal real reference impedances."""
    s = _array(s, "S", ndim=3)
    n = s.shape[1]
    if s.shape[2] != n:
        raise FitError(f"S of shape {s.shape} is not square")
    eye = np.eye(n)
    return np.array([(eye - si) @ np.linalg.inv(eye + si) for si in s]) / z0


# ---- Q1: hybrid pi ---------------------------------------------------------------------------
@dataclass
class Hbt:
    rb:   float        # ohm
    re:   float        # ohm
    gpi:  float        # S
    cpi:  float        # F
    gm:   float        # S
    go:   float        # S
    cmu:  float        # F, internal base to collector
    cbcx: float        # F, external base to collector
    ccs:  float        # F

    def vector(self):
        return np.array([getattr(self, f.name) for f in fields(self)])


def _branch(y, n1, n2, value):
    """Stamp an admittance between nodes n1 and n2 (None for ground)."""
    y[n1, n1] += value
    if n2 is not None:
        y[n2, n2] += value
        y[n1, n2] -= value
        y[n2, n1] -= value


def _reduce(y, keep):
    """Admittance at the nodes in keep, the others eliminated (Kron reduction)."""
    drop = [i for i in range(y.shape[0]) if i not in keep]
    a = y[np.ix_(keep, keep)]
    b = y[np.ix_(keep, drop)]
    c = y[np.ix_(drop, keep)]
    d = y[np.ix_(drop, drop)]
    return a - b @ np.linalg.solve(d, c)


def hbt_y(q, f):
    """2x2 Y of Q1 at base and collector, emitter and substrate grounded, one matrix a frequency."""
    b, c, bi, ei = range(4)
    out = []
    for w in 2 * np.pi * np.asarray(f, dtype=float):
        y = np.zeros((4, 4), dtype=complex)

        _branch(y, b, bi, 1 / q.rb)
        _branch(y, ei, None, 1 / q.re)
        _branch(y, bi, ei, q.gpi + 1j * w * q.cpi)
        _branch(y, c, ei, q.go)
        _branch(y, bi, c, 1j * w * q.cmu)
        _branch(y, b, c, 1j * w * q.cbcx)
        _branch(y, c, None, 1j * w * q.ccs)

        # gm v(bi, ei) from collector to emitter
        y[c, bi] += q.gm
        y[c, ei] -= q.gm
        y[ei, bi] -= q.gm
        y[ei, ei] += q.gm
        out.append(_reduce(y, [b, c]))
    return np.array(out)


def _misfit(model, data):
    """Relative rms misfit, each entry scaled by its own rms over frequency."""
    scale = np.sqrt(np.mean(np.abs(data) ** 2, axis=0))
    scale = np.where(scale > 0, scale, 1.0)
    return (model - data) / scale


def _least_squares(residual, start, what, limit):
    from scipy.optimize import least_squares

    result = least_squares(residual, start, method="lm", max_nfev=4000)
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if not result.success or not np.isfinite(rms) or rms > limit:
        raise FitError(f"{what} misses by {rms:.3g} rms ({result.message})")
    return result.x, rms


def _q1_data(f, y):
    f = _array(f, "frequency")
    y = _array(y, "Y of Q1", ndim=3)
    if y.shape != (len(f), 2, 2):
        raise FitError(f"Y of Q1 of shape {y.shape}, not 2x2 at {len(f)} frequencies")
    return f, y


@dataclass
class Sweep:
    """The DC run: base forced, emitter grounded; and the bias point of the undisturbed core."""
    vb:   np.ndarray   # V, base
    vqc:  np.ndarray   # V, Q1's collector
    vg:   np.ndarray   # V, M1's gate
    ie:   np.ndarray   # A, emitter, out of the core
    ic:   np.ndarray   # A, collector
    vb0:  float
    vqc0: float
    ie0:  float
    ic0:  float


@dataclass
class Currents:
    """Q1's base and collector currents as cubics of the internal base-emitter voltage."""
    vbe0: float
    vce0: float
    vbc0: float
    ib0:  float
    ic0:  float
    gb:   tuple        # A/V, A/V^2, A/V^3
    gc:   tuple


def q1_currents(sweep, rb, re, go):
    """Taylor coefficients of Ib and Ic at the bias point, the access drops taken out."""
    vb, vqc, ie, ic = (_array(getattr(sweep, n), n) for n in ("vb", "vqc", "ie", "ic"))
    if not len(vb) == len(vqc) == len(ie) == len(ic):
        raise FitError("DC sweep columns of unequal length")
    ib, ib0 = ie - ic, sweep.ie0 - sweep.ic0

    # internal voltages of the sweep and of the bias point
    vbe = vb - rb * ib - re * ie
    vce = vqc - re * ie
    vbe0 = sweep.vb0 - rb * ib0 - re * sweep.ie0
    vce0 = sweep.vqc0 - re * sweep.ie0
    vbc0 = vbe0 - vce0

    # The collector moves with M1's gate-source voltage; its share through go is taken out.
    _, *gb = taylor(vbe, ib, vbe0)
    _, *gc = taylor(vbe, ic - go * (vce - vce0), vbe0)
    return Currents(vbe0, vce0, vbc0, ib0, sweep.ic0, tuple(gb), tuple(gc))


def emitter_resistance(sweep):
    """re and the ideality n Vt from ln Ic = a + (vb - re ie) / (n Vt), the whole sweep."""
    vb, ie, ic = (_array(getattr(sweep, n), n) for n in ("vb", "ie", "ic"))
    if np.any(ic <= 0):
        raise FitError("a collector current in the sweep is not positive")
    a = np.column_stack([np.ones_like(vb), vb, -ie])
    (_, b, c), *_ = np.linalg.lstsq(a, np.log(ic), rcond=None)
    if not b > 0 or not c > 0:
        raise FitError(f"the sweep gives no positive emitter resistance (slope {b:.4g}, {c:.4g})")
    return c / b, 1 / b


def fit_q1(f, y, sweep, re, guess):
    """Q1's rb and capacitances from its 2x2 Y; gm and gpi are the DC run's first derivatives."""
    f, y = _q1_data(f, y)
    free = ["rb", "cpi", "go", "cmu", "cbcx", "ccs"]

    def build(logp):
        p = dict(zip(free, np.exp(logp)))
        cur = q1_currents(sweep, p["rb"], re, p["go"])
        return Hbt(re=re, gpi=cur.gb[0], gm=cur.gc[0], **p), cur

    def residual(logp):
        r = _misfit(hbt_y(build(logp)[0], f), y)
        return np.concatenate([r.real.ravel(), r.imag.ravel()])

    start = np.log([max(getattr(guess, n), 1e-30) for n in free])
    x, rms = _least_squares(residual, start, "Q1 fit", Q1_FIT_RMS)
    q, cur = build(x)
    return q, cur, rms


def fit_q1_small_signal(f, y, rb, re, go, guess):
    """Q1's gpi, Cpi, gm and capacitances from its 2x2 Y alone, rb, re and go held."""
    f, y = _q1_data(f, y)
    free = ["gpi", "cpi", "gm", "cmu", "cbcx", "ccs"]

    def build(logp):
        return Hbt(rb=rb, re=re, go=go, **dict(zip(free, np.exp(logp))))

    def residual(logp):
        r = _misfit(hbt_y(build(logp), f), y)
        return np.concatenate([r.real.ravel(), r.imag.ravel()])

    start = np.log([max(getattr(guess, n), 1e-30) for n in free])
    x, rms = _least_squares(residual, start, "Q1 small-signal fit", Q1_FIT_RMS)
    return build(x), rms


# ---- M1: drain current as a cubic of vgs and vds --------------------------------------------
M1_TERMS = ["u", "w", "uu", "uw", "ww", "uuu", "uuw", "uww", "www"]


def m1_currents(u, w, current):
    """Coefficients of Id = id0 + sum(c u^i w^j), i + j up to 3, u and w the offsets of vgs and
    vds from the bias point, by least squares with the fourth-order terms as well."""
    u, w, current = _array(u, "vgs"), _array(w, "vds"), _array(current, "drain current")
    if not u.shape == w.shape == current.shape:
        raise FitError("M1 sweep columns of unequal length")
    powers = [(0, 0)] + [(t.count("u"), t.count("w")) for t in M1_TERMS] \
        + [(4 - k, k) for k in range(5)]
    if len(u) < 2 * len(powers):
        raise FitError(f"{len(u)} points for {len(powers)} terms of M1's current")
    su, sw = np.max(np.abs(u)), np.max(np.abs(w))
    if not su > 0 or not sw > 0:
        raise FitError("M1's sweep does not move both vgs and vds")
    a = np.column_stack([(u / su) ** i * (w / sw) ** j for i, j in powers])
    c, *_ = np.linalg.lstsq(a, current, rcond=None)
    return {name: c[k + 1] / (su ** i * sw ** j)
            for k, (name, (i, j)) in enumerate(zip(M1_TERMS, powers[1:]))}


# ---- M1: common-gate small-signal model ------------------------------------------------------
@dataclass
class Mos:
    gm:  float         # S
    gds: float         # S
    gmb: float         # S
    cgs: float         # F, internal gate to source
    cgd: float         # F, internal gate to drain
    cdb: float         # F
    csb: float         # F
    cgb: float         # F, internal gate to body
    rg:  float         # ohm, gate
    tau: float         # s, delay of gm

    def vector(self):
        return np.array([getattr(self, f.name) for f in fields(self)])


def mos_y(m, f):
    """3x3 Y of M1 at source (QC), drain (T1) and gate, body grounded, one matrix a frequency."""
    s, d, g, gi = range(4)
    out = []
    for w in 2 * np.pi * np.asarray(f, dtype=float):
        y = np.zeros((4, 4), dtype=complex)

        _branch(y, g, gi, 1 / m.rg)
        _branch(y, gi, s, 1j * w * m.cgs)
        _branch(y, gi, d, 1j * w * m.cgd)
        _branch(y, d, None, 1j * w * m.cdb)
        _branch(y, s, None, 1j * w * m.csb)
        _branch(y, gi, None, 1j * w * m.cgb)
        _branch(y, d, s, m.gds)

        # gm (1 - jw tau) v(gi, s) + gmb v(body, s) from drain to source
        gm = m.gm * (1 - 1j * w * m.tau)
        for node, sign in ((d, 1), (s, -1)):
            y[node, gi] += sign * gm
            y[node, s] -= sign * (gm + m.gmb)
        out.append(_reduce(y, [s, d, g]))
    return np.array(out)


def fit_mos(f, y, guess):
    """M1's elements from its 3x3 Y (source, drain, gate), by least squares about a guess."""
    from scipy.optimize import least_squares

    f = _array(f, "frequency")
    y = _array(y, "Y of M1", ndim=3)
    if y.shape != (len(f), 3, 3):
        raise FitError(f"Y of M1 of shape {y.shape}, not 3x3 at {len(f)} frequencies")

    # Each element scaled by its guess, so that the solver sees numbers near 1.
    unit = np.abs(guess.vector())
    unit = np.where(unit > 0, unit, 1.0)

    def residual(p):
        r = _misfit(mos_y(Mos(*(p * unit)), f), y)
        return np.concatenate([r.real.ravel(), r.imag.ravel()])

    result = least_squares(residual, guess.vector() / unit, method="lm", max_nfev=4000)
    m = Mos(*(result.x * unit))
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if not result.success or not np.isfinite(rms) or rms > M1_FIT_RMS or m.rg <= 0:
        raise FitError(f"M1 fit misses by {rms:.3g} rms ({result.message}); "
                       + ", ".join(f"{fl.name}={v:.4g}" for fl, v in zip(fields(Mos), m.vector())))
    return m, rms
