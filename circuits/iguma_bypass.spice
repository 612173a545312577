* ----------------------------------------------------------------------------------------------
* iguma_bypass.spice: T-switch bypass path, IN to tank 1
* ----------------------------------------------------------------------------------------------
* The path ends at T1, not at RFOUT: the off amplifier holds IN near 120 + j30 ohm and RFOUT near
* 28 - j7 ohm with the 50 ohm load, which no capacitor and switch can match; T1 looks like
* 150 + j60 ohm, and the double-tuned load then carries the signal to RFOUT matched.
.subckt iguma_bypass IN OUT BYP BYPB TRIG G1 G2 GND

* ---- series capacitors -----------------------------------------------------------------------
* Together they tune out Lg and tank 1's reactance. Bottom plates (Metal5, the second pin) on the
* switch side, so that IN and T1 carry only the top plates' wiring.
XCb    IN   A        cap_cmim w=24u l=24u
XCo    OUT  N        cap_cmim w=30u l=30u

* ---- T switch ----------------------------------------------------------------------------------
* In high gain every femtofarad at IN costs about 0.01 dB of S21, so S1 is narrow: at IN the off
* path is S1's drain, Ka and A's wiring in series with Cb. At T1 the off path takes the place of
* the trim capacitor that tank 1 used to have, so S2 can be wider.
XS1    A    G1  M    GND  sg13_lv_nmos w=20u l=0.13u ng=4
XS2    N    G2  M    GND  sg13_lv_nmos w=40u l=0.13u ng=8
XSh    M    GS  GND  GND  sg13_lv_nmos w=40u l=0.13u ng=8

* ---- gate feeds ----------------------------------------------------------------------------------
* 25 kohm against tens of fF: the gates follow the channel's swing at 5.5 GHz and settle in a few
* ns.
XRg1   BYP  G1  GND       rppd w=0.5u l=49u
XRg2   BYP  G2  GND       rppd w=0.5u l=49u
XRgs   BYPB GS  GND       rppd w=0.5u l=49u

* ---- switch nodes at 0 V -------------------------------------------------------------------------
XRa    A    GND GND       rppd w=0.5u l=49u
XRn    N    GND GND       rppd w=0.5u l=49u
XRm    M    GND GND       rppd w=0.5u l=49u

* ---- clamps ------------------------------------------------------------------------------------
* A zap on RFIN or RFOUT reaches A and N through the series capacitors. The drain junction takes
* a negative zap; the channel, on while the rail clamp holds TRIG high, a positive one.
XKa    A    TRIG GND GND  sg13_lv_nmos w=5u l=0.13u
XKn    N    TRIG GND GND  sg13_lv_nmos w=5u l=0.13u
.ends iguma_bypass
