* ----------------------------------------------------------------------------------------------
* iguma_load.spice: capacitively coupled double-tuned load, capacitive tap
* ----------------------------------------------------------------------------------------------
* Tank 1 is L1 (2.0 nH) with M1's drain, the off bypass path and Cc; tank 2 is L2 (2.04 nH) with
* Ct1 in series with Ct2, and Cc. The tanks are stagger-tuned either side of 5.5 GHz and coupled
* through Cc, which flattens the passband without lowering the tank impedance. Rd terminates tank 1, so the
* output looks back into a matched source and S22 stays low across the band. First sizes came
* from circuits/load_fit.py (flat S21 from 4.8 to 6.25 GHz at MIM 0.9x to 1.1x); the coils and
* a trim capacitor C1 were then trimmed on the whole circuit, and C1 and Ct2 again on the
* extracted core; C1 has since given way to the bypass path.
.subckt iguma_load T1 T2 RFOUT VDD GND

* ---- tank 1 ----------------------------------------------------------------------------------
* About 880 ohm: with L1's own loss, tank 1 sees about 430 ohm. Rd went up from 700 ohm with the
* bypass path, whose off capacitance at IN costs high gain about 0.4 dB. The tank has no trim
* capacitor: the bypass path's off state puts about 40 fF on T1, where C1 (5.5 um) stood.
XRd    T1 VDD GND      rppd w=2u l=6.5u

* ---- coupling --------------------------------------------------------------------------------
XCc    T1 T2           cap_cmim w=10.8u l=10.8u

* ---- output tap ------------------------------------------------------------------------------
* Ct1 over Ct2 and the output pad in parallel transforms 50 ohm up to tank 2's level. Ct2 returns
* through the core's ground and its downbonds, and was sized with them and with the drawn pad's
* 140 fF in place.
XCt1   T2 RFOUT        cap_cmim w=21.3u l=21.3u
XCt2   RFOUT GND       cap_cmim w=8.5u l=8.5u

* About 490 ohm to ground: a DC path for the pad, and loss where the tap leaves the output almost
* reactive. With no shunt mu fell to 1.0001 at 0.1 GHz, where S21 is small and mu tends to
* 1/|S22| (design notes 3). In band it takes 0.45 dB.
XRo    RFOUT GND GND   rppd w=2u l=3.5u
.ends iguma_load
