"""Inductance of Iguma's downbonds, from their planned placement (printed, not written to a file).

The numbers in iguma.spice's package section were typed from this script's output. Straight
round filaments, partial inductances (Grover): self L = (mu0 l / 2 pi) (ln(2 l / r) - 3/4);
mutual of two parallel filaments of length l at distance d
M = (mu0 / 2 pi) (l asinh(l / d) - sqrt(l^2 + d^2) + d). Perpendicular straight filaments have
no partial mutual inductance; an allowance is added for the arcs and the paddle's currents.
Run: python3 circuits/bondwires.py
"""
import math

MU0_2PI = 2e-7          # H/m
R_WIRE = 12.5e-6        # 25 um gold wire
L_WIRE = 0.5e-3         # pad to paddle, arc included
PITCH = 150e-6          # pad pitch along the die edge

def self_l(l=L_WIRE, r=R_WIRE):
    return MU0_2PI * l * (math.log(2 * l / r) - 0.75)

def mutual(d, l=L_WIRE):
    return MU0_2PI * (l * math.asinh(l / d) - math.hypot(l, d) + d)

if __name__ == "__main__":
    ls = self_l()
    print(f"self L of one downbond: {ls*1e9:.3f} nH")
    for n in (1, 2, 3):
        print(f"k at {n} pitch ({n*PITCH*1e6:.0f} um): {mutual(n*PITCH)/ls:.3f}")
    # Four emitter downbonds side by side: inductance of the parallel group.
    def group(n):
        m = [[ls if i == j else mutual(abs(i - j) * PITCH) for j in range(n)] for i in range(n)]
        return sum(sum(row) for row in m) / n**2
    print(f"emitter group (4 wires): {group(4)*1e9:.3f} nH")
    print(f"ground group (two rows of 3 wires, rows {0.6:.1f} mm apart): "
          f"{(group(3) + mutual(0.6e-3)) / 2 * 1e9:.3f} nH (rows' mutual k {mutual(0.6e-3)/ls:.3f})")
