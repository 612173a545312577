* iguma_load: the capacitively coupled double-tuned load with its capacitive output tap.
* Hand-written. Ports: T1 tank 1 (cascode drain), T2 tank 2, RFOUT the 50 ohm output pad,
* VDD the on-chip supply (the coils L1 and L2 run from VDD to T1 and T2 outside the core),
* GND the core's ground.
*
* Tank 1 is L1 (2.0 nH, Q 12) with C1, M1's drain capacitance and Cc; tank 2 is L2 (2.04 nH)
* with Ct1 in series with Ct2, and Cc. The two are stagger-tuned either side of 5.5 GHz and
* coupled through Cc, so the passband is flat without lowering the tank impedance. Rd damps
* tank 1 so that the network is doubly terminated: the output then looks back into a matched
* source and S22 stays low across the band (second review, case 1), at the price of Rd's share
* of the signal current, which is in the gain budget. First sizes from a nodal model of the
* network (circuits/load_fit.py: flat S21 from 4.8 to 6.25 GHz, S22 below -12 dB in band at MIM
* 0.9x, 1x and 1.1x); the coils were then trimmed 7 % down on the whole circuit to centre the band.
.subckt iguma_load T1 T2 RFOUT VDD GND
* Rd, tank-1 damping: about 700 ohm in rppd (2 um x 5.2 um): with L1's own loss (Q 12, 830 ohm
* in parallel) tank 1 sees about 380 ohm, a Q near 5.5 before the coupling to tank 2 loads it.
XRd T1 VDD GND rppd w=2u l=5.2u
* C1, tank-1 trim: small, since M1's drain already brings about 0.2 pF.
XC1 T1 VDD cap_cmim w=5.5u l=5.5u
* Cc, coupling: 0.174 pF (10.8 um square) sets k near 0.3 for the flat double hump.
XCc T1 T2 cap_cmim w=10.8u l=10.8u
* Ct1 and Ct2, the tap: 0.68 pF over 0.34 pF transforms 50 ohm up to tank 2's level. Ct2
* returns through the core's ground and its downbonds, so it was sized with that inductance
* in place (DR-2).
XCt1 T2 RFOUT cap_cmim w=21.3u l=21.3u
XCt2 RFOUT GND cap_cmim w=13u l=13u
* Ro, output shunt: about 490 ohm rppd (2 um x 3.5 um). It gives the output pad a DC path to
* ground and makes the output lossy where Ct1 and Ct2 leave it almost reactive: with S21 small,
* mu tends to 1/|S22|, which was 1.0001 at 0.1 GHz with no shunt and 1.015 near 11 GHz with
* 2 kohm. In band it takes 50/490 of the output power, 0.45 dB.
XRo RFOUT GND GND rppd w=2u l=3.5u
.ends iguma_load
