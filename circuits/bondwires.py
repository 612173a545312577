# ----------------------------------------------------------------------------------------------
# bondwires.py: inductance of Iguma's downbonds
# ----------------------------------------------------------------------------------------------
import math

# ---- wires, m --------------------------------------------------------------------------------
MU0_2PI  = 2e-7        # H/m
R_WIRE   = 12.5e-6     # 25 um gold wire
L_EMIT   = 0.63e-3     # emitter downbonds, pad to paddle, arc included
L_GND    = 0.5e-3      # ground downbonds
PITCH    = 150e-6      # pad pitch along the die edge


# ---- partial inductances of straight round filaments (Grover) --------------------------------
def self_l(l, r=R_WIRE):
    # L = (mu0 l / 2 pi) (ln(2 l / r) - 3/4)
    return MU0_2PI * l * (math.log(2 * l / r) - 0.75)


def mutual(d, l):
    # M = (mu0 / 2 pi) (l asinh(l / d) - sqrt(l^2 + d^2) + d), parallel filaments d apart
    return MU0_2PI * (l * math.asinh(l / d) - math.hypot(l, d) + d)


def group(n, l):
    """Inductance of n equal wires side by side at PITCH, in parallel."""
    m = [[self_l(l) if i == j else mutual(abs(i - j) * PITCH, l) for j in range(n)] for i in range(n)]
    return sum(sum(row) for row in m) / n**2


# ---- report ----------------------------------------------------------------------------------
# Emitter and ground wires cross at right angles, where straight filaments have no partial mutual
# inductance: none is printed, and iguma.spice carries an allowance for the arcs and the paddle.
if __name__ == "__main__":
    for name, l in (("emitter", L_EMIT), ("ground", L_GND)):
        ls = self_l(l)
        print(f"{name} downbond, {l*1e3:.2f} mm: self L {ls*1e9:.3f} nH, series R for Q 30 at 5.5 GHz "
              f"{2*math.pi*5.5e9*ls/30:.3f} ohm; k at one pitch {mutual(PITCH, l)/ls:.3f}, "
              f"at two {mutual(2*PITCH, l)/ls:.3f}")
    print(f"Le, three emitter wires in parallel: {group(3, L_EMIT)*1e9:.3f} nH")
    k_rows = mutual(0.6e-3, L_GND) / self_l(L_GND)
    print(f"Lgnd, two rows of three ground wires 0.6 mm apart (rows' k {k_rows:.3f}): about "
          f"{(group(3, L_GND) + mutual(0.6e-3, L_GND)) / 2 * 1e9:.3f} nH")
