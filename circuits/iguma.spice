* ----------------------------------------------------------------------------------------------
* iguma.spice: the packaged LNA, core, coils and bond wires
* ----------------------------------------------------------------------------------------------
* Coils are lumped models (on-chip Q 12, bond wires Q 30) outside the drawn core. RF, EN and
* IREF wires belong to the board and are not modelled.
.include iguma_coil.spice
.include iguma_core.spice
.include iguma_pad.spice
.include iguma_pad_in.spice
.include iguma_clamp.spice
.include iguma_clamp_wiring.spice

* Emitter downbonds' inductance against their nominal length (crossings set 0.8 and 1.2)
.param le_scale=1

.subckt iguma RFIN RFOUT EN IREF BYP VDD GND
Xcore  IN EMIT T1 T2 RFOUT enc irefc bypc trig vddc gndc  iguma_core

* ---- pads ------------------------------------------------------------------------------------
* The drawn pads with the kit's 2 kV diodes, about 140 fF each at 5.5 GHz on the RF ports; their
* diodes return to the rail clamp behind the bond wires. EN and IREF reach the core's gates only
* through the control pad's Rs and secondary clamps, whose TRIG-gated nmos holds them to ground
* while the rail clamp conducts.
XPi    RFIN  vddi gndi             iguma_pad
XPo    RFOUT vddo gndo             iguma_pad
XPen   EN   enc   vdde gnde  trig  iguma_pad_in
XPir   IREF irefc vddr gndr  trig  iguma_pad_in
XPby   BYP  bypc  vddb gndb  trig  iguma_pad_in

* ---- rail clamp ------------------------------------------------------------------------------
* The schematic, with its drain junctions, and the extracted cell's wiring as a wire load; the
* extracted clamp is judged in its own configuration and in the HBM record.
Xclamp vddk gndk trig  iguma_clamp
Xclw   vddk gndk trig  iguma_clamp_wiring

* ---- rail runs -------------------------------------------------------------------------------
* Each pad's rails and the core's meet at the clamp. A capacitance-only extraction sees none of
* this metal, so each run is a resistor: TopMetal2 at 14.5 mohm a square (the process
* specification's maximum), the pads' runs 20 um wide and 80 um long, the core's 40 um wide and
* 50 um long where the clamp abuts it. A zap from any pad crosses at most 80 mohm a rail, which
* with the clamp's 1.5 V leaves the core's rail within 1.6 V at 1.3 A.
Rvi    vddi  vddk  60m
Rgi    gndi  gndk  60m
Rvo    vddo  vddk  60m
Rgo    gndo  gndk  60m
Rve    vdde  vddk  60m
Rge    gnde  gndk  60m
Rvr    vddr  vddk  60m
Rgr    gndr  gndk  60m
Rvb    vddb  vddk  60m
Rgb    gndb  gndk  60m
Rvc    vddc  vddk  20m
Rgc    gndc  gndk  20m

* ---- coils -----------------------------------------------------------------------------------
XLg    RFIN IN     iguma_coil l=1.72n q=12
XL1    vddc T1     iguma_coil l=2.06n q=12
XL2    vddc T2     iguma_coil l=1.9n  q=12
XLvdd  VDD  vddc   iguma_coil l=1n    q=30

* ---- downbonds -------------------------------------------------------------------------------
* Three emitter wires leave the die's west edge at 150 um pitch; six ground wires leave the north
* and south edges in rows of three near the east corners, perpendicular to the emitter wires and
* at least 0.5 mm from them. 25 um gold; circuits/bondwires.py prints the values below. Emitter
* wires 0.63 mm give Le 0.262 nH, above the first 0.15-0.22 nH budget. Le, Lg and the load were
* retuned together (design notes 37): S11 holds -7 dB at ss_hot with the wires 20 % short, with
* little margin, and shorter wires would lose it. Perpendicular filaments have no partial mutual
* inductance; k 0.02 a pair stands for the arcs and the paddle.
Le1 EMIT e1 {0.487n*le_scale}
Le2 EMIT e2 {0.487n*le_scale}
Le3 EMIT e3 {0.487n*le_scale}
Re1 e1 GND {0.561*le_scale}
Re2 e2 GND {0.561*le_scale}
Re3 e3 GND {0.561*le_scale}
Ke12 Le1 Le2 0.350
Ke23 Le2 Le3 0.350
Ke13 Le1 Le3 0.222
Lg1 gndc g1 0.363n
Lg2 gndc g2 0.363n
Lg3 gndc g3 0.363n
Lg4 gndc g4 0.363n
Lg5 gndc g5 0.363n
Lg6 gndc g6 0.363n
Rg1 g1 GND 0.418
Rg2 g2 GND 0.418
Rg3 g3 GND 0.418
Rg4 g4 GND 0.418
Rg5 g5 GND 0.418
Rg6 g6 GND 0.418
* north row g1-g3, south row g4-g6
Kg12 Lg1 Lg2 0.323
Kg23 Lg2 Lg3 0.323
Kg13 Lg1 Lg3 0.198
Kg45 Lg4 Lg5 0.323
Kg56 Lg5 Lg6 0.323
Kg46 Lg4 Lg6 0.198
Kg14 Lg1 Lg4 0.109
Kg25 Lg2 Lg5 0.109
Kg36 Lg3 Lg6 0.109
Kx11 Le1 Lg1 0.02
Kx12 Le1 Lg2 0.02
Kx13 Le1 Lg3 0.02
Kx14 Le1 Lg4 0.02
Kx15 Le1 Lg5 0.02
Kx16 Le1 Lg6 0.02
Kx21 Le2 Lg1 0.02
Kx22 Le2 Lg2 0.02
Kx23 Le2 Lg3 0.02
Kx24 Le2 Lg4 0.02
Kx25 Le2 Lg5 0.02
Kx26 Le2 Lg6 0.02
Kx31 Le3 Lg1 0.02
Kx32 Le3 Lg2 0.02
Kx33 Le3 Lg3 0.02
Kx34 Le3 Lg4 0.02
Kx35 Le3 Lg5 0.02
Kx36 Le3 Lg6 0.02
.ends iguma
