* iguma_input: the core's part of the input match (Lg and the emitter bond wires Le sit outside the
* core, in iguma.spice). Hand-written. Ports: IN from the gate coil Lg, B the stage's base, EMIT
* the stage's emitter, GND substrate.
* Zin = rb + jw(Lg + Le) + 1/(jw Cin) + gm Le / Cin: the real part near 50 ohm and the series
* resonance of Lg + Le with Cin (and Cdc) at 5.5 GHz. Cin is Q1's own, about 0.59 pF: the planned
* base-emitter MIM Cex was left out, since it adds to Cin without adding gm and took Re(Zin) from
* about 34 ohm to under 15 (design notes).
.subckt iguma_input IN B EMIT GND
* Cdc, DC block: 6.0 pF (63 um square MIM, 1.5 fF/um2), 4.8 ohm at 5.5 GHz in series with the
* input, so it moves the resonance by about 5 % and the bias node B stays independent of the pad.
XCdc B IN cap_cmim w=45u l=45u
.ends iguma_input
