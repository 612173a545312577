* iguma: the packaged Iguma LNA, 5.15-5.85 GHz. Hand-written.
* Ports: RFIN, RFOUT (50 ohm pads, DC-blocked inside), EN (high = on), IREF (100 uA sunk into
* the pin), VDD (supply pin), GND (package ground: the paddle, where both RF ports return).
* It holds the drawn core and what sits outside it: the gate coil Lg and the tank coils L1, L2
* (on-chip, Q 12), and the package's bond wires (Q 30): Le, the emitter downbonds; Lgnd, the
* core's ground downbonds; Lvdd, the VDD wire. RF, EN and IREF wires are the board's, not here.
.include iguma_coil.spice
.include iguma_core.spice
.param le_scale=1
.subckt iguma RFIN RFOUT EN IREF VDD GND
XCpi RFIN gndc cparasitic c=40f
XCpo RFOUT gndc cparasitic c=40f
Xcore IN EMIT T1 T2 RFOUT EN IREF vddc gndc iguma_core
* Lg, gate coil: with Le it resonates Q1's Cin (about 0.59 pF, in series with the 6 pF Cdc) near
* 5.5 GHz.
XLg RFIN IN iguma_coil l=1.75n q=12
* L1, L2: the two tank coils of the double-tuned load, from the on-chip supply.
XL1 vddc T1 iguma_coil l=2.0n q=12
XL2 vddc T2 iguma_coil l=2.04n q=12
* Lvdd: the VDD bond wire, 1 nH.
XLvdd VDD vddc iguma_coil l=1n q=30
*
* Downbonds, placement (second review, case 2): the three emitter downbonds leave the die's west
* edge side by side at 150 um pitch; the six ground downbonds leave the north and south edges in
* two rows of three near the east corners, so every ground wire is perpendicular to, and at
* least 0.5 mm from, every emitter wire. 25 um gold, Q 30 (circuits/bondwires.py prints these):
* emitter wires 0.55 mm, self L 0.410 nH, k 0.334 at one pitch and 0.207 at two; ground wires
* 0.5 mm, 0.363 nH, k 0.323 and 0.198, and k 0.109 between the two ground rows.
* Le, three emitter wires in parallel with their mutual inductance: 0.217 nH (DR-5: 0.15-0.22).
* Lgnd, six ground wires: about 0.11 nH. Emitter to ground wires: perpendicular filaments have
* no partial mutual inductance; k = 0.02 a pair stands for the arcs and the paddle's currents, so
* Le less M stays within 4 % of Le.
Le1 EMIT e1 {0.576n*le_scale}
Le2 EMIT e2 {0.576n*le_scale}
Le3 EMIT e3 {0.576n*le_scale}
Re1 e1 GND {0.663*le_scale}
Re2 e2 GND {0.663*le_scale}
Re3 e3 GND {0.663*le_scale}
Ke12 Le1 Le2 0.365
Ke23 Le2 Le3 0.365
Ke13 Le1 Le3 0.236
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
