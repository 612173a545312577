# ----------------------------------------------------------------------------------------------
# test_model.py: the model fit's arithmetic and the two-tone measurement
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

from iguma import fit, measure, netlist

# ---- Taylor coefficients ---------------------------------------------------------------------
def test_taylor_recovers_a_polynomial_from_exact_samples():
    x0 = 0.8
    x = np.linspace(x0 - 0.02, x0 + 0.03, 41)
    d = x - x0
    y = 5e-3 + 0.2 * d + 4.0 * d ** 2 + 55.0 * d ** 3 + 300.0 * d ** 4 + 1e3 * d ** 5
    assert np.allclose(fit.taylor(x, y, x0), (5e-3, 0.2, 4.0, 55.0), rtol=1e-7)


def test_taylor_catches_a_swapped_sign():
    x = np.linspace(-0.01, 0.01, 21)
    y0, c1, c2, c3 = fit.taylor(x, 1 - 2 * x + 3 * x ** 3, 0.0)
    assert c1 == pytest.approx(-2) and c2 == pytest.approx(0, abs=1e-6) and c3 == pytest.approx(3)


@pytest.mark.parametrize("x, y, x0", [
    (np.linspace(0, 1, 20), np.r_[np.ones(19), np.nan], 0.5),   # garbled
    (np.linspace(0, 1, 5), np.ones(5), 0.5),                     # too few
    (np.linspace(0, 1, 20), np.ones(19), 0.5),                   # unequal
    (np.linspace(0, 1, 20), np.ones(20), 1.5),                   # bias outside the sweep
    ([], [], 0.0),                                               # missing
])
def test_taylor_refuses_bad_input(x, y, x0):
    with pytest.raises(fit.FitError):
        fit.taylor(x, y, x0)


# ---- S to Y ----------------------------------------------------------------------------------
def test_s_to_y_of_a_series_resistor():
    r, z0 = 30.0, 50.0
    s11, s21 = r / (r + 2 * z0), 2 * z0 / (r + 2 * z0)
    s = np.array([[[s11, s21], [s21, s11]]] * 3)
    y = fit.s_to_y(s, z0)
    assert np.allclose(y, [[1 / r, -1 / r], [-1 / r, 1 / r]])


def test_s_to_y_refuses_a_garbled_matrix():
    with pytest.raises(fit.FitError):
        fit.s_to_y(np.full((2, 2, 2), np.nan))
    with pytest.raises(fit.FitError):
        fit.s_to_y(np.zeros((3, 2, 3)))


# ---- Q1 --------------------------------------------------------------------------------------
Q1 = fit.Hbt(rb=1.5, re=0.7, gpi=2.6e-4, cpi=225e-15, gm=0.21, go=2.7e-4, cmu=83e-15,
             cbcx=23e-15, ccs=34e-15)
F = np.linspace(1e9, 12e9, 23)


def test_hbt_y_at_low_frequency_is_the_degenerated_gm():
    y = fit.hbt_y(Q1, [1e3])[0]
    # With the caps open: y21 = gm / (1 + gm re + gpi (rb + re)) to first order in re and rb
    expected = Q1.gm / (1 + (Q1.gm + Q1.gpi) * Q1.re + Q1.gpi * Q1.rb)
    assert y[1, 0].real == pytest.approx(expected, rel=2e-3)
    assert abs(y[0, 1]) < 1e-3 * abs(y[1, 0])


def test_q1_small_signal_fit_recovers_its_elements():
    y = fit.hbt_y(Q1, F)
    guess = fit.Hbt(**{**Q1.__dict__, "gpi": 1e-4, "cpi": 150e-15, "gm": 0.15, "cmu": 50e-15,
                       "cbcx": 10e-15, "ccs": 50e-15})
    q, rms = fit.fit_q1_small_signal(F, y, Q1.rb, Q1.re, Q1.go, guess)
    assert rms < 1e-6
    assert np.allclose(q.vector(), Q1.vector(), rtol=1e-4)


def synthetic_sweep(n_vt=0.0265, re=0.7, rb=1.5, beta=800.0, go=0.0):
    """Ic = Is exp(vbe / n Vt) with re and rb outside: the base voltage that each vbe needs."""
    vbe = np.linspace(0.74, 0.81, 141)
    ic = 1e-16 * np.exp(vbe / n_vt)
    ib = ic / beta
    ie = ic + ib
    vb = vbe + re * ie + rb * ib
    vqc = np.full_like(vb, 0.6)
    k = 70
    return fit.Sweep(vb=vb, vqc=vqc, vg=vqc + 0.59, ie=ie, ic=ic, vb0=vb[k], vqc0=0.6, ie0=ie[k],
                     ic0=ic[k]), ic[k]


def test_emitter_resistance_from_the_curvature():
    sweep, _ = synthetic_sweep(re=0.7, n_vt=0.0265)
    re, n_vt = fit.emitter_resistance(sweep)
    assert re == pytest.approx(0.7, rel=2e-2)
    assert n_vt == pytest.approx(0.0265, rel=1e-3)


def test_q1_currents_are_the_exponential_derivatives():
    sweep, ic0 = synthetic_sweep()
    near = np.abs(sweep.vb - sweep.vb0) < 0.016
    local = fit.Sweep(*(getattr(sweep, n)[near] for n in ("vb", "vqc", "vg", "ie", "ic")),
                      sweep.vb0, sweep.vqc0, sweep.ie0, sweep.ic0)
    cur = fit.q1_currents(local, rb=1.5, re=0.7, go=0.0)
    n_vt = 0.0265
    assert cur.gc == pytest.approx((ic0 / n_vt, ic0 / (2 * n_vt ** 2), ic0 / (6 * n_vt ** 3)),
                                   rel=1e-3)
    assert cur.gb[0] == pytest.approx(ic0 / 800 / n_vt, rel=1e-3)


def test_emitter_resistance_refuses_a_falling_current():
    sweep, _ = synthetic_sweep()
    sweep.ic = -sweep.ic
    with pytest.raises(fit.FitError):
        fit.emitter_resistance(sweep)


# ---- M1 --------------------------------------------------------------------------------------
M1 = fit.Mos(gm=0.049, gds=2.6e-3, gmb=4.9e-3, cgs=395e-15, cgd=125e-15, cdb=42e-15,
             csb=63e-15, cgb=21e-15, rg=0.13, tau=2.2e-12)


def test_m1_fit_recovers_its_elements():
    y = fit.mos_y(M1, F)
    guess = fit.Mos(gm=0.04, gds=2e-3, gmb=5e-3, cgs=0.4e-12, cgd=0.1e-12, cdb=0.05e-12,
                    csb=0.05e-12, cgb=0.02e-12, rg=1.0, tau=1e-12)
    m, rms = fit.fit_mos(F, y, guess)
    assert rms < 1e-6
    assert np.allclose(m.vector(), M1.vector(), rtol=1e-4)


def test_m1_fit_refuses_a_wrong_shape():
    with pytest.raises(fit.FitError):
        fit.fit_mos(F, np.zeros((len(F), 2, 2), dtype=complex), M1)


# ---- two-tone --------------------------------------------------------------------------------
F1, F2 = 5.49e9, 5.51e9
WINDOW = (100e-9, 200e-9)
R = 50.0


def cubic_two_tone(amplitude, a1=5.0, a3=-40.0, a2=3.0, points=120000):
    """A memoryless y = a1 x + a2 x^2 + a3 x^3 driven by two tones of this peak amplitude."""
    t = np.sort(np.r_[np.linspace(99e-9, 201e-9, points), 150.0123e-9])   # uneven steps
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    return t, a1 * x + a2 * x ** 2 + a3 * x ** 3


def test_tone_amplitudes_of_a_known_cubic():
    a = 1e-3
    t, y = cubic_two_tone(a)
    amp = measure.tone_amplitudes(t, y, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], WINDOW, 40000)
    fund = 5.0 * a + 9 / 4 * -40.0 * a ** 3
    im3 = 3 / 4 * 40.0 * a ** 3
    assert amp[:2] == pytest.approx([abs(fund)] * 2, rel=1e-4)
    assert amp[2:] == pytest.approx([im3] * 2, rel=1e-3)


def test_iip3_of_a_known_cubic():
    # IIP3 amplitude of y = a1 x + a3 x^3: A^2 = 4/3 |a1 / a3|; power into R at the input
    a1, a3 = 5.0, -40.0
    expected = 10 * np.log10(4 / 3 * a1 / abs(a3) / (2 * R) / 1e-3)
    rows = []
    for a in (1e-3, 2e-3, 4e-3):
        t, y = cubic_two_tone(a, a1=a1, a3=a3, a2=0.0)
        amp = measure.tone_amplitudes(t, y, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], WINDOW, 40000)
        rows.append([measure.dbm(a, R), *measure.dbm(amp, R)])
    rows = np.array(rows)
    iip3, slope = measure.iip3_figures(*rows.T)
    assert iip3 == pytest.approx(expected, abs=0.05)
    assert slope == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("low_first", [True, False])
def test_iip3_takes_the_worse_side_in_both_orders(low_first):
    pin = np.array([-35.0, -30.0, -25.0])
    fund = pin + 14
    worse, better = 3 * pin + 10, 3 * pin + 4          # IIP3 -(10 - 14) / 2 = 2 and 5 dBm
    low, high = (worse, better) if low_first else (better, worse)
    iip3, slope = measure.iip3_figures(pin, fund, fund, low, high)
    assert iip3 == pytest.approx(2.0)
    assert slope == pytest.approx(3.0)


@pytest.mark.parametrize("rows", [
    np.array([[-30.0, -16, -16, -72, -72]]),                              # one power
    np.array([[-30.0, -16, -16, -72, -72], [-30.0, -16, -16, -72, -72]]), # no spread
    np.array([[-30.0, -16, -16, np.nan, -72], [-25.0, -11, -11, -57, -57]]),
])
def test_iip3_refuses_bad_input(rows):
    with pytest.raises(measure.MeasureError):
        measure.iip3_figures(*rows.T)


def test_tone_amplitudes_refuse_a_short_or_garbled_transient():
    t, y = cubic_two_tone(1e-3)
    freqs = [F1, F2]
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t[t < 150e-9], y[t < 150e-9], freqs, WINDOW, 40000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, np.where(t > 120e-9, np.nan, y), freqs, WINDOW, 40000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, y, freqs, (100e-9, 175e-9), 30000)   # not whole periods
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t[::-1], y, freqs, WINDOW, 40000)


# ---- the extracted core's stage --------------------------------------------------------------
def core_text(q1_units=11, fingers=64, gate="xst_g1", extra=""):
    lines = [".subckt iguma_core IN EMIT T1 T2 RFOUT EN IREF BYP TRIG VDD GND"]
    lines += [f"X{k} qc b EMIT GND npn13g2 nx=5" for k in range(q1_units)]
    lines += [f"X{100 + k} qc {gate} T1 GND sg13_lv_nmos w=4u l=0.25u" for k in range(fingers)]
    lines += ["X300 vcas xst_g1 GND rppd l=0.77u w=20u b=0", "C1 b GND 1e-15", extra,
              ".ends iguma_core"]
    return "\n".join(line for line in lines if line) + "\n"


def test_read_core_finds_the_stage():
    core = netlist.read_core(core_text())
    assert (len(core.q1), len(core.m1), core.gate) == (11, 64, "xst_g1")
    assert core.body == ["X300 vcas xst_g1 GND rppd l=0.77u w=20u b=0", "C1 b GND 1e-15"]
    text = netlist.with_model(core, "iguma_core", "NSTAGE b EMIT qc T1 xst_g1 GND card")
    assert "npn13g2" not in text and "sg13_lv_nmos" not in text and "NSTAGE" in text
    probed = netlist.probed(core, "probed", keep_q1=False)
    assert probed.splitlines()[0].endswith("GND b qc xst_g1 vcas")
    assert "npn13g2" not in probed and probed.count("sg13_lv_nmos") == 64


def test_read_core_keeps_the_base_clamp_out_of_q1():
    clamp = "Xst_XQclamp EMIT EMIT b GND npn13g2 nx=1"
    core = netlist.read_core(core_text(extra=clamp))
    assert len(core.q1) == 11 and clamp not in core.q1 and core.body[-1] == clamp
    assert clamp in netlist.with_model(core, "iguma_core", "NSTAGE b EMIT qc T1 xst_g1 GND card")
    assert clamp in netlist.probed(core, "probed", keep_q1=False)


def test_isothermal_core_cools_q1_and_the_clamp_but_not_the_replica():
    clamp = "Xst_XQclamp EMIT EMIT b GND npn13g2 nx=1"
    replica = "Xbi_XQ2 IREF xbi_bq2 GND GND npn13g2 nx=1"
    core = netlist.isothermal(netlist.read_core(core_text(extra=f"{clamp}\n{replica}")))
    assert all(line.endswith(" selft=0") for line in core.q1) and len(core.q1) == 11
    assert f"{clamp} selft=0" in core.body and replica in core.body
    assert not any(line.endswith("selft=0") for line in core.m1)


@pytest.mark.parametrize("text", [
    core_text(q1_units=10),                    # a unit lost
    core_text(fingers=63),                     # M1 short of its width
    core_text(extra="+ w=1u"),                 # continuation line
    core_text().replace("X100 qc xst_g1", "X100 qc other"),   # two gate nets
    "",                                        # missing
])
def test_read_core_refuses_a_core_not_as_drawn(text):
    with pytest.raises(netlist.NetlistError):
        netlist.read_core(text)


# ---- compression -----------------------------------------------------------------------------
def test_compression_point_of_a_known_gain_curve():
    pin = np.arange(-30.0, 0.0, 2.0)
    gain = 14.0 - 0.05 * np.maximum(pin + 20, 0) ** 2       # 1 dB down at -20 + sqrt(20)
    assert measure.compression_point(pin, gain) == pytest.approx(-20 + np.sqrt(20), abs=0.1)


@pytest.mark.parametrize("pin, gain", [
    ([-30.0, -28.0, -26.0], [14.0, 13.9, 13.8]),              # never 1 dB down
    ([-30.0], [14.0]),                                        # one point
    ([-30.0, -32.0, -26.0], [14.0, 13.0, 12.0]),              # powers out of order
    ([-30.0, -28.0, -26.0], [14.0, np.nan, 12.0]),            # garbled
])
def test_compression_point_refuses_bad_input(pin, gain):
    with pytest.raises(measure.MeasureError):
        measure.compression_point(pin, gain)


def test_m1_currents_recover_a_polynomial_of_two_voltages():
    u, w = np.meshgrid(np.linspace(-0.05, 0.05, 13), np.linspace(-0.25, 0.25, 21))
    u, w = u.ravel(), w.ravel()
    known = {"u": 0.049, "w": 2.6e-3, "uu": 0.16, "uw": 0.014, "ww": -1e-3, "uuu": 0.055,
             "uuw": 0.03, "uww": -0.013, "www": 1.2e-3}
    current = 5.6e-3 + sum(c * u ** k.count("u") * w ** k.count("w") for k, c in known.items())
    current = current + 0.3 * u ** 4 - 0.002 * w ** 4 + 0.08 * u ** 3 * w
    found = fit.m1_currents(u, w, current)
    assert found == pytest.approx(known, rel=1e-6)


def test_m1_currents_refuse_a_sweep_that_holds_vds():
    u = np.linspace(-0.05, 0.05, 60)
    with pytest.raises(fit.FitError):
        fit.m1_currents(u, np.zeros_like(u), 5e-3 + 0.05 * u)
