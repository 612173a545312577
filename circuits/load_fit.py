"""First sizes of Iguma's double-tuned load, from a nodal model of the network (a design aid).

Not a bench: it printed the starting values typed into iguma_load.spice and iguma.spice (L1, L2),
which were then trimmed on the whole circuit in ngspice. The model: the cascode is a current
source gm * EMF into T1 with its output capacitance Cd and resistance Ro; tank 1 is L1 (Q 12 at
5.5 GHz, series loss) with C1 and the damping Rd to the supply; Cc couples T1 to T2; tank 2 is L2
with the tap Ct1 (T2 to RFOUT) over Ct2 (RFOUT to the core's ground), which returns to the paddle
through Lg (Q 30); RFOUT drives 50 ohm. The supply is an AC ground at the core's ground.
    S21 = 2 gm Zt,   Zt = V(RFOUT) / I(T1);   S22 from Z looking into RFOUT with the source open.
A random search (fixed seed) wants S21 flat within 1 dB from 4.8 to 6.25 GHz and, with every MIM
at 0.9, 1.0 and 1.1 times, S22 below -12 dB and the least S21 high over 5.15-5.85 GHz.
Run: python3 circuits/load_fit.py  (about 20 s)
"""
import numpy as np

W55 = 2 * np.pi * 5.5e9


def network(p, f, cs=1.0, lg=0.14e-9, gm=0.075, cd=0.25e-12, ro=5e3, q=12.0):
    """S21 and S22 in dB of the load driven by gm, for p = (L1, Rd, C1, Cc, L2, Ct1, Ct2)."""
    L1, Rd, C1, Cc, L2, Ct1, Ct2 = p
    w = 2 * np.pi * f
    T1, T2, RO, G = range(4)
    Y = np.zeros((len(f), 4, 4), complex)

    def branch(a, b, y):
        Y[:, a, a] += y
        if b is not None:
            Y[:, b, b] += y
            Y[:, a, b] -= y
            Y[:, b, a] -= y

    coil = lambda L, Q: 1 / (1j * w * L + W55 * L / Q)
    branch(T1, G, coil(L1, q) + 1 / Rd + 1j * w * (C1 * cs + cd))
    branch(T1, None, np.full(len(f), 1 / ro, complex))
    branch(T1, T2, 1j * w * Cc * cs)
    branch(T2, G, coil(L2, q))
    branch(T2, RO, 1j * w * Ct1 * cs)
    branch(RO, G, 1j * w * Ct2 * cs)
    branch(G, None, coil(lg, 30))
    Yopen = Y.copy()
    branch(RO, None, np.full(len(f), 1 / 50, complex))
    e = lambda k: np.eye(4)[k][None, :, None].repeat(len(f), 0)
    zt = np.linalg.solve(Y, e(T1))[:, RO, 0]
    zo = np.linalg.solve(Yopen, e(RO))[:, RO, 0]
    return 20 * np.log10(abs(2 * gm * zt)), 20 * np.log10(abs((zo - 50) / (zo + 50)))


def cost(p):
    wide = np.linspace(4.8e9, 6.25e9, 30)
    band = np.linspace(5.15e9, 5.85e9, 15)
    g, _ = network(p, wide)
    c = 10 * max(0, np.ptp(g) - 1.0)
    runs = [network(p, band, cs) for cs in (0.9, 1.0, 1.1)]
    gmin = min(r[0].min() for r in runs)
    s22 = max(r[1].max() for r in runs)
    ripple = max(np.ptp(r[0]) for r in runs)
    return c + 5 * max(0, s22 + 12) + 3 * max(0, 16.5 - gmin) - 0.3 * gmin + 5 * max(0, ripple - 1.5)


if __name__ == "__main__":
    rng = np.random.default_rng(1)
    best = np.array([1.5e-9, 300, 0.3e-12, 0.15e-12, 1.2e-9, 0.8e-12, 1.5e-12])
    bc = cost(best)
    for it in range(20000):
        cand = best * np.exp(rng.normal(0, 0.15 if it < 10000 else 0.04, len(best)))
        cc = cost(cand)
        if cc < bc:
            best, bc = cand, cc
    names = ("L1 nH", "Rd ohm", "C1 pF", "Cc pF", "L2 nH", "Ct1 pF", "Ct2 pF")
    scale = (1e9, 1, 1e12, 1e12, 1e9, 1e12, 1e12)
    print("  ".join(f"{n} {v * s:.3f}" for n, v, s in zip(names, best, scale)))
