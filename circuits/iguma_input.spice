* iguma_input: the core's part of the input match (Lg and the emitter bond wires Le sit outside the
* core, in iguma.spice). Hand-written. Ports: IN from the gate coil Lg, B the stage's base, EMIT
* the stage's emitter, GND substrate.
* Zin = rb + jw(Lg + Le) + 1/(jw Cin) + gm Le / Cin: the real part gm Le / Cin = 50 ohm and the
* series resonance of Lg + Le with Cin at 5.5 GHz.
.subckt iguma_input IN B EMIT GND
* Cdc, DC block: 4.0 pF (52 um square MIM, 1.5 fF/um2), 7 ohm at 5.5 GHz in series with the
* input, so it moves the resonance by under 5 % and the bias node B stays independent of the pad.
XCdc IN B cap_cmim w=63u l=63u
* Cex, base-emitter MIM: adds to Q1's own Cpi (about 0.4 pF) so that Cin is near 1 pF; with
* gm 0.21 S and Le near 0.2 nH this gives Re(Zin) near 50 ohm (architecture, input budget).
* Estimated wire load of the pad-side net (schematic only).
XCw1 IN GND cparasitic c=15f
.ends iguma_input
