* iguma_bias: the bias of Iguma's stage, a replica mirror with enable, and the cascode gate bias.
* Hand-written. Ports: IREF (100 uA reference, sunk into the pin), EN (CMOS enable, gate input,
* high = on), B (Q1's base), VCAS (M1's gate bias), VDD (on-chip supply), GND (substrate, ground).
*
* Q2, an npn13G2 Nx=1 replica, takes the whole reference: IREF is its collector. X feeds Q2's base
* through RB2 = 55 Rb and Q1's base B through Rb. Q1 (11 x Nx 5 = 55 units in iguma_stage) is at
* the same current density, so Ic1 = 55 x 100 uA = 5.5 mA (Is scales with Nx); Q2's base current
* (1/55 of Q1's) drops in 55 Rb what Q1's drops in Rb, so the two Vbe are equal at any beta.
* Why X is driven and Q2 is not diode-connected: a diode-connected replica feeds Q1's base current
* out of the 100 uA as well, which leaves Q2 56/beta short: 2 % at ff_cold (beta about 3000), 16 %
* at ss_hot (beta about 290). Here M3 senses the collector node (the IREF pin) and, through the
* pmos mirror Mp1/Mp3, sources into X exactly the base currents (and RL's), so Q2 runs at IREF
* at every corner. Q1 / IREF is then 54.1-54.8 over the corners, against 46.6-52.5 for the
* diode-connected replica with RB2 = 55 Rb.
* The pin then sits at Vgs(M3), 0.49-0.72 V over the corners, below one Vbe: more headroom for
* the source of IREF, and Q2's Vce (0.49-0.72 V) near Q1's (0.42-0.68 V).
*
* The loop X -> Q2 -> IREF -> M3 -> Mp1/Mp3 -> X: Cc (X to IREF) is its Miller capacitor
* around Q2, Cf bypasses RB2's pole (RB2 on Q2's base and the poly's own capacitance, near
* 15 MHz), so the loop crosses over at 9.6-19 MHz with 85-90 degrees of phase margin and 26 dB of
* gain margin at all five corners (loop opened at M3's gate in a copy of this block, ac).
* Poles in the base path (DR-9, at most 45 ns each): the loop, 1/(2 pi fc), 8-17 ns; node B, Cdc
* 6 pF (to the 50 ohm input) and Q1 on Rb in parallel with Q1's r_pi, 7-25 ns; RB2 with Cf,
* 26 ns. Start-up: the 100 uA lifts the IREF pin in a few ns and the loop charges X; Q1's current
* rises without more than 4 % overshoot and settles within 1 % in 0.15-0.23 us (benches/enable.sp).
.subckt iguma_bias IREF EN B VCAS VDD GND
* Q2, the replica: one Nx=1 unit at 100 uA, 0.1 mA per Nx as each of Q1's units. One instance
* against Q1's eleven: the kit's mismatch model gives each npn13G2 instance an area factor of
* sigma 10 % whatever its Nx, so Q2 sets most of Q1's spread over samples (Q1 / IREF sigma 3.6,
* 6.5 %, at tt in 10 fixed-seed samples; a diode-connected replica shows the same).
XQ2 IREF BQ2 GND GND npn13G2 Nx=1
* Ru, the resistor unit: rppd 0.5 um x 49 um, 25 kohm (96 squares of 260 ohm plus 2 x 70 ohm of
* contacts). One unit for Rb, RB2 and RL keeps their ratios over corners, temperature and
* contacts, and matches them as repeated instances; rppd for its small temperature coefficient.
* Rb, Q1's base resistor: 5 units in parallel, 5.0 kohm. Its noise current 4kT/Rb at the base adds
* about |Zs|^2/(Rs Rb) = 75 ohm / 5 kohm to F (Zs = 50 + j35 ohm seen from B through Lg and Cdc),
* 0.06 dB, inside the 0.1 dB budget for the bias, and its pole with B's 6.6 pF stays under 45 ns.
XRb1 X B GND rppd w=0.5u l=49u
XRb2 X B GND rppd w=0.5u l=49u
XRb3 X B GND rppd w=0.5u l=49u
XRb4 X B GND rppd w=0.5u l=49u
XRb5 X B GND rppd w=0.5u l=49u
* RB2, the replica's base resistor: 11 units in series, 275 kohm = 55 Rb.
XR2a X r2a GND rppd w=0.5u l=49u
XR2b r2a r2b GND rppd w=0.5u l=49u
XR2c r2b r2c GND rppd w=0.5u l=49u
XR2d r2c r2d GND rppd w=0.5u l=49u
XR2e r2d r2e GND rppd w=0.5u l=49u
XR2f r2e r2f GND rppd w=0.5u l=49u
XR2g r2f r2g GND rppd w=0.5u l=49u
XR2h r2g r2h GND rppd w=0.5u l=49u
XR2i r2h r2i GND rppd w=0.5u l=49u
XR2j r2i r2j GND rppd w=0.5u l=49u
XR2k r2j BQ2 GND rppd w=0.5u l=49u
* Cf, across RB2: 96 fF MIM (8 um square), about twice RB2's own capacitance and Q2's input, so that
* X reaches Q2's base at the loop's crossover; RB2 Cf = 26 ns is the slowest tail after start-up.
XCf X BQ2 cap_cmim w=8u l=8u
* M3, the sense device: its gate is the IREF pin. 1.5 um / 1 um at 22-35 uA puts the pin at
* 0.49-0.72 V over the corners: high enough to keep Q2's Vbc at most +0.36 V, low enough that the
* source of IREF keeps its headroom at 1.14 V. The long gate keeps its gm, and with it the loop's
* crossover, within a factor 2 over the corners.
XM3 G IREF GND GND sg13_lv_nmos w=1.5u l=1u
* Mp1/Mp3, 1:1 pmos mirror into X: 4 um / 0.5 um, Vsg 0.5-0.8 V at 22-35 uA; Mp3 keeps 0.24 V of
* Vsd at ss_cold (X at 0.90 V from 1.14 V), where it still drives the loop.
XMp1 G G VDD VDD sg13_lv_pmos w=4u l=0.5u
XMp3 X G VDD VDD sg13_lv_pmos w=4u l=0.5u
* RL, X's own load: 2 units, 50 kohm, 15-18 uA. It keeps Mp3 and M3 conducting when the base
* currents are small (beta 3000 at ff_cold), and pulls X and the bases to GND when EN is low.
XRL1 X rl GND rppd w=0.5u l=49u
XRL2 rl GND GND rppd w=0.5u l=49u
* Cx, bypass at X: 0.22 pF MIM (12 um square), and through Cc the IREF node's capacitance: X is
* about 100 ohm at 5.5 GHz against Rb's 5 kohm, so the noise of Q2, RB2, Mp3, RL and the IREF
* source reaches B about 50 times down in current (all of the bias but Rb: under 0.3 % of the
* output noise at tt). Kept small: more at X costs phase margin.
XCx X GND cap_cmim w=12u l=12u
* Cc, Miller capacitor of the loop, X to IREF: 1.35 pF MIM (30 um square).
XCc X IREF cap_cmim w=30u l=30u
* Enable: EN high = on. The inverter drives the shunt's gate, ENB = not EN; minimum length, small:
* it drives only the shunt's gate (a few fF), in well under 1 ns.
XMip ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMin ENB EN GND GND sg13_lv_nmos w=0.5u l=0.13u
* Msh, IREF shunt: with EN low it sinks the whole reference to GND (never an open pin, DR-4),
* 2 um / 0.13 um: the pin sits at 30-46 mV. That cuts M3, Mp3 and so X, Q2 and Q1.
XMsh IREF ENB GND GND sg13_lv_nmos w=2u l=0.13u
* Rc, cascode gate bias: VCAS at VDD (the gate draws no DC). rppd 2 um x 1.2 um, about 190 ohm, on
* the core's 2.4 pF VCAS MIM: a 0.5 ns pole, so a kick on VCAS (M1's turn-on, benches/kick.sp) is
* gone within 5 ns (design notes, 4), still a low-pass at 350 MHz against supply ripple. VCAS is at
* VDD before EN rises and is not in the settling path.
XRc VDD VCAS GND rppd w=2u l=1.2u
.ends iguma_bias
