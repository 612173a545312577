* ----------------------------------------------------------------------------------------------
* iguma_clamp_wiring.spice: the rail clamp's extracted wiring as a wire load
* ----------------------------------------------------------------------------------------------
.subckt iguma_clamp_wiring VDD GND
XCw    VDD  GND  cparasitic c=1p
.ends iguma_clamp_wiring
