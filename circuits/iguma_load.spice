* ----------------------------------------------------------------------------------------------
* iguma_load.spice: capacitively coupled double-tuned load, capacitive tap
* ----------------------------------------------------------------------------------------------
* Tank 1 is L1 (2.06 nH) with M1's drain, the off bypass path and Cc; tank 2 is L2 (1.9 nH) with
* Ct1 in series with Ct2, and Cc. The tanks are stagger-tuned either side of 5.5 GHz and coupled
* through Cc, which flattens the passband without lowering the tank impedance. Rd terminates tank 1, so the
* output looks back into a matched source and S22 stays low across the band. First sizes came
* from circuits/load_fit.py (flat S21 from 4.8 to 6.25 GHz at MIM 0.9x to 1.1x). The coils, Rd,
* Ro, Cc and the tap were last retuned together with Lg and the emitter wires on the extracted
* core, at the five corners and the crossings, for S21 with slow transistors against bcs
* resistors and capacitors (design notes 37).
.subckt iguma_load T1 T2 RFOUT VDD GND

* ---- tank 1 ----------------------------------------------------------------------------------
* About 1.2 kohm. The rppd sheet falls 18 % from wcs to bcs, and Rd sets tank 1's level: at
* 880 ohm, slow transistors with bcs passives left S21 at 11.5 dB. Higher still costs K at
* ff_wcs_cold. The tank has no trim capacitor: the bypass path's off state puts about 40 fF on
* T1.
XRd    T1 VDD GND      rppd w=2u l=9u

* ---- coupling --------------------------------------------------------------------------------
XCc    T1 T2           cap_cmim w=11.2u l=11.2u

* ---- output tap ------------------------------------------------------------------------------
* Ct1 over Ct2 and the output pad in parallel transforms 50 ohm up to tank 2's level. Ct2 returns
* through the core's ground and its downbonds, and was sized with them and with the drawn pad's
* 140 fF in place.
XCt1   T2 RFOUT        cap_cmim w=20.7u l=20.7u
XCt2   RFOUT GND       cap_cmim w=9.3u l=9.3u

* About 590 ohm to ground: a DC path for the pad, and loss where the tap leaves the output almost
* reactive. With no shunt mu fell to 1.0001 at 0.1 GHz, where S21 is small and mu tends to
* 1/|S22| (design notes 3). In band it takes about 0.2 dB.
XRo    RFOUT GND GND   rppd w=2u l=4.3u
.ends iguma_load
