* iguma_coil: lumped model of a coil, since the kit has no inductor model for simulation.
* Hand-written. The series loss sets the quality factor q at 5.5 GHz: R = 2 pi 5.5 GHz l / q.
* A fixed series R makes Q grow with frequency (Q = w l / R); skin effect, the coil's own
* capacitance and the substrate are left out, and the loss does not follow temperature.
* On-chip coils use q = 12, bond wires q = 30 (specification, "The design").
.subckt iguma_coil A B l=1n q=12
L1 A mid {l}
R1 mid B {6.283185307e9*5.5*l/q}
.ends iguma_coil
