Iguma record: one 5.5 GHz tone through the packaged LNA, for compression
* ----------------------------------------------------------------------------------------------
* lna_tone.sp: single-tone transient of the packaged LNA
* ----------------------------------------------------------------------------------------------
* Runs in the model bench's folder beside package.spice, core.spice, nodeset.spice and tone.param,
* which sets the power of the tone (pin_dbm, available from the 50 ohm source) and the BYP pin's
* level (byp: 0 for high gain, {vdd} for bypass).
.include header.spice
.include bench_iref.spice
.include package.spice
.include core.spice
.include nodeset.spice
.include tone.param

.param f0=5.5e9
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* ---- supply, enable and reference ------------------------------------------------------------
VDD    vdd     0    {vdd}
VEN    en_src  0    {vdd}
REN    en_src  en   1k
VBY    by_src  0    {byp}
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref
VIDD   vdd     vdd_pin  0

* ---- one tone from 50 ohm into the LNA, 50 ohm load ------------------------------------------
VS     emf     0    sin(0 {emf} {f0})
RS     emf     rfin 50
RL     rfout   0    50
XDUT   rfin    rfout  en  iref  byp  vdd_pin  0  iguma

* Trapezoidal steps of 2.5 ps at reltol 1e-5, as in the two-tone deck.
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=trap reltol=1e-5 gminfactor=3
* The bias starts from its operating point, and the base's bias network settles the tones'
* rectified part in tens of ns; the window, 275 periods in 50 ns, starts at 100 ns.
.control
save rfout i(vidd) v(xdut.xcore.b)
tran 2.5p 150n 99n 2.5p
set wr_singlescale
wrdata lna_tone.dat rfout

* the VDD pin's current and Q1's base over the window
meas tran idd_avg avg i(vidd) from=100n to=150n
meas tran b_max max v(xdut.xcore.b) from=100n to=150n
let supply_ua = idd_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "b_peak_v = $&b_max"
.endc
.end
