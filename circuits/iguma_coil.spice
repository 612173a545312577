* ----------------------------------------------------------------------------------------------
* iguma_coil.spice: lumped coil with its loss at 5.5 GHz
* ----------------------------------------------------------------------------------------------
* The kit has no inductor model for simulation. A fixed series R gives quality factor q at
* 5.5 GHz and a Q that grows with frequency; the coil's own capacitance, skin effect and
* substrate are left out, and the loss does not follow temperature.
.subckt iguma_coil A B l=1n q=12
L1     A mid   {l}
R1     mid B   {6.283185307e9*5.5*l/q}
.ends iguma_coil
