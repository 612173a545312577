# ----------------------------------------------------------------------------------------------
# load_fit.py: first sizes of Iguma's double-tuned load
# ----------------------------------------------------------------------------------------------
# A design aid, not a bench. Its values seeded iguma_load.spice and L1, L2 in iguma.spice, which
# were then trimmed on the whole circuit in ngspice: they no longer match its output.
import numpy as np

W55 = 2 * np.pi * 5.5e9


# ---- nodal model of the load -----------------------------------------------------------------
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

    # coil with series loss, its Q set at 5.5 GHz
    coil = lambda L, Q: 1 / (1j * w * L + W55 * L / Q)

    # tank 1 and the cascode's Cd and Ro; the supply is an AC ground at the core's ground
    branch(T1, G, coil(L1, q) + 1 / Rd + 1j * w * (C1 * cs + cd))
    branch(T1, None, np.full(len(f), 1 / ro, complex))

    # coupling, tank 2 and the tap
    branch(T1, T2, 1j * w * Cc * cs)
    branch(T2, G, coil(L2, q))
    branch(T2, RO, 1j * w * Ct1 * cs)
    branch(RO, G, 1j * w * Ct2 * cs)

    # core's ground to the paddle
    branch(G, None, coil(lg, 30))
    Yopen = Y.copy()

    # RFOUT into 50 ohm
    branch(RO, None, np.full(len(f), 1 / 50, complex))

    # Zt = V(RFOUT) / I(T1); zo looks into RFOUT with the source open
    e = lambda k: np.eye(4)[k][None, :, None].repeat(len(f), 0)
    zt = np.linalg.solve(Y, e(T1))[:, RO, 0]
    zo = np.linalg.solve(Yopen, e(RO))[:, RO, 0]

    # S21 = 2 gm Zt
    return 20 * np.log10(abs(2 * gm * zt)), 20 * np.log10(abs((zo - 50) / (zo + 50)))


# ---- cost ------------------------------------------------------------------------------------
def cost(p):
    wide = np.linspace(4.8e9, 6.25e9, 30)
    band = np.linspace(5.15e9, 5.85e9, 15)

    # S21 flat within 1 dB, 4.8-6.25 GHz
    g, _ = network(p, wide)
    c = 10 * max(0, np.ptp(g) - 1.0)

    # every MIM at 0.9, 1.0 and 1.1 times: S22 under -12 dB and the least S21 high in the band
    runs = [network(p, band, cs) for cs in (0.9, 1.0, 1.1)]
    gmin = min(r[0].min() for r in runs)
    s22 = max(r[1].max() for r in runs)
    ripple = max(np.ptp(r[0]) for r in runs)
    return c + 5 * max(0, s22 + 12) + 3 * max(0, 16.5 - gmin) - 0.3 * gmin + 5 * max(0, ripple - 1.5)


# ---- random search ---------------------------------------------------------------------------
if __name__ == "__main__":
    rng = np.random.default_rng(1)
    best = np.array([1.5e-9, 300, 0.3e-12, 0.15e-12, 1.2e-9, 0.8e-12, 1.5e-12])
    best_cost = cost(best)

    # wide steps, then narrow ones
    for i in range(20000):
        candidate = best * np.exp(rng.normal(0, 0.15 if i < 10000 else 0.04, len(best)))
        candidate_cost = cost(candidate)
        if candidate_cost < best_cost:
            best, best_cost = candidate, candidate_cost

    names = ("L1 nH", "Rd ohm", "C1 pF", "Cc pF", "L2 nH", "Ct1 pF", "Ct2 pF")
    scale = (1e9, 1, 1e12, 1e12, 1e9, 1e12, 1e12)
    print("  ".join(f"{n} {v * s:.3f}" for n, v, s in zip(names, best, scale)))
