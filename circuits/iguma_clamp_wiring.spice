* ----------------------------------------------------------------------------------------------
* iguma_clamp_wiring.spice: the rail clamp's extracted wiring as a wire load
* ----------------------------------------------------------------------------------------------
* Values read from `signoff extract signoff/iguma_clamp.toml iguma_clamp` of the drawn clamp
* (Magic, capacitance only): the rails' straps and the TRIG bus. The devices' junctions are in
* the clamp's schematic as drawn, so only the metal is added here.
.subckt iguma_clamp_wiring VDD GND TRIG
XCvg   VDD   GND   cparasitic c=548f
XCtg   TRIG  GND   cparasitic c=93f
XCtv   TRIG  VDD   cparasitic c=72f
.ends iguma_clamp_wiring
