* ----------------------------------------------------------------------------------------------
* iguma_bias.spice: replica bias mirror with enable, cascode gate feed
* ----------------------------------------------------------------------------------------------
* Q2, an Nx=1 replica at Q1's current density, carries the whole reference: IREF is its
* collector. Node X feeds Q2's base through RB2 = 55 Rb and Q1's base through Rb, so the base
* currents drop equal voltages and the two Vbe match at any beta. X is driven, not Q2's collector
* diode-connected: a diode-connected replica also pays Q1's base current out of the 100 uA, which
* left Q1 at 46.6-52.5 times IREF over the corners (design notes 6). M3 senses the IREF pin, and
* the pmos mirror Mp1/Mp3 sources the base currents into X; Q1 then sits at 54.1-54.8 times IREF.
* The loop crosses over at 10-20 MHz with 85-90 degrees of margin; each pole in the base path is
* under 45 ns, and Q1 settles within 1 % in about 0.2 us.
.subckt iguma_bias IREF EN BYP BYPB B VCAS VDD GND

* ---- replica ---------------------------------------------------------------------------------
* One instance against Q1's eleven: the kit gives each npn13G2 instance the same area mismatch
* whatever its Nx, so Q2 sets most of Q1's spread over mismatch samples.
XQ2    IREF BQ2 GND GND    npn13G2 Nx=1

* ---- base resistors ----------------------------------------------------------------------------
* One rppd unit (0.5 um x 49 um, 25 kohm) for Rb, RB2 and RL keeps their ratios over corners and
* temperature; they are drawn as one interleaved array.
* Rb: five units in parallel, 5 kohm. Its noise adds about 0.06 dB to NF.
XRb1   X B GND      rppd w=0.5u l=49u
XRb2   X B GND      rppd w=0.5u l=49u
XRb3   X B GND      rppd w=0.5u l=49u
XRb4   X B GND      rppd w=0.5u l=49u
XRb5   X B GND      rppd w=0.5u l=49u
* RB2: eleven units in series, 275 kohm = 55 Rb
XR2a   X   r2a GND  rppd w=0.5u l=49u
XR2b   r2a r2b GND  rppd w=0.5u l=49u
XR2c   r2b r2c GND  rppd w=0.5u l=49u
XR2d   r2c r2d GND  rppd w=0.5u l=49u
XR2e   r2d r2e GND  rppd w=0.5u l=49u
XR2f   r2e r2f GND  rppd w=0.5u l=49u
XR2g   r2f r2g GND  rppd w=0.5u l=49u
XR2h   r2g r2h GND  rppd w=0.5u l=49u
XR2i   r2h r2i GND  rppd w=0.5u l=49u
XR2j   r2i r2j GND  rppd w=0.5u l=49u
XR2k   r2j BQ2 GND  rppd w=0.5u l=49u
* Cf bypasses RB2's pole so that X reaches Q2's base at the loop's crossover
XCf    X BQ2        cap_cmim w=8u l=8u

* ---- follower loop ---------------------------------------------------------------------------
* The long gate keeps M3's gm, and so the crossover, within a factor 2 over the corners, and puts
* the pin at 0.49-0.72 V: Q2's Vbc at most +0.36 V, and headroom for the source of IREF.
XM3    G IREF GND GND      sg13_lv_nmos w=1.5u l=1u
XMp1   G G VDD VDD         sg13_lv_pmos w=4u l=0.5u
XMp3   X G VDD VDD         sg13_lv_pmos w=4u l=0.5u
* RL keeps Mp3 and M3 conducting at high beta and pulls X low when EN is low
XRL1   X rl GND            rppd w=0.5u l=49u
XRL2   rl GND GND          rppd w=0.5u l=49u
* Cx holds X near 100 ohm at 5.5 GHz against Rb, so the bias noise reaches B about 50 times down;
* kept small, since more costs phase margin. Cc is the loop's Miller capacitor around Q2.
XCx    X GND               cap_cmim w=12u l=12u
XCc    X IREF              cap_cmim w=30u l=30u

* ---- enable and mode -------------------------------------------------------------------------
XMip   ENB  EN   VDD VDD   sg13_lv_pmos w=1u l=0.13u
XMin   ENB  EN   GND GND   sg13_lv_nmos w=0.5u l=0.13u
XMbp   BYPB BYP  VDD VDD   sg13_lv_pmos w=1u l=0.13u
XMbn   BYPB BYP  GND GND   sg13_lv_nmos w=0.5u l=0.13u
* EN low or BYP high sinks the whole reference (the pin at 30-46 mV), which cuts M3, X, Q2 and
* Q1; the pin is never left open to its source.
XMsh   IREF ENB  GND GND   sg13_lv_nmos w=2u l=0.13u
XMsb   IREF BYP  GND GND   sg13_lv_nmos w=2u l=0.13u

* ---- cascode gate feed -----------------------------------------------------------------------
* About 190 ohm of Rc and 40 ohm of pmos on the 2.4 pF VCAS MIM: a 0.5 ns pole, so a kick on VCAS
* has died within 5 ns (design notes 4), still a low-pass at 350 MHz against supply ripple. In
* bypass the pmos opens the feed and Mnc holds M1's gate at ground, so that Q1, which the bypassed
* signal turns on at its peaks through Cdc, has no collector supply (design notes 34).
XMpc   VC   BYP  VDD VDD   sg13_lv_pmos w=40u l=0.13u ng=8
XRc    VC   VCAS GND       rppd w=2u l=1.2u
XMnc   VCAS BYP  GND GND   sg13_lv_nmos w=10u l=0.13u ng=2
.ends iguma_bias
