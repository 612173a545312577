* ----------------------------------------------------------------------------------------------
* iguma_input.spice: the input DC block
* ----------------------------------------------------------------------------------------------
* Lg and the emitter downbonds Le, outside the core, resonate Q1's own input capacitance through
* Cdc; Q1's gm Le / Cin sets the real part. There is no base-emitter MIM: it added capacitance
* without gm and cut Re(Zin) to under 15 ohm (design notes 1).
.subckt iguma_input IN B EMIT GND
* 3.0 pF, 9.6 ohm at 5.5 GHz. Drawn bottom plate (Metal5) on IN, the pad side, off the Miller
* node B; at 45 um it puts about 20 fF on IN where the first 63 um block put 36 fF on B.
XCdc   B IN   cap_cmim w=45u l=45u
.ends iguma_input
