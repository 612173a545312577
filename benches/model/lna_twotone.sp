Iguma model check: two tones 20 MHz apart at 5.5 GHz through the packaged LNA
* ----------------------------------------------------------------------------------------------
* lna_twotone.sp: two-tone transient of the packaged LNA
* ----------------------------------------------------------------------------------------------
* Runs in the model bench's folder beside package.spice, core.spice, nodeset.spice and tone.param,
* which sets the power of each tone (pin_dbm, available from the 50 ohm source).
.include header.spice
.include bench_iref.spice
.include package.spice
.include core.spice
.include nodeset.spice
.include tone.param

.param f1=5.49e9 f2=5.51e9
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* ---- supply, enable and reference ------------------------------------------------------------
VDD    vdd     0    {vdd}
VEN    en_src  0    {vdd}
REN    en_src  en   1k
VBY    by_src  0    0
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref

* ---- two tones from 50 ohm into the LNA, 50 ohm load -----------------------------------------
VT1    emf     mid  sin(0 {emf} {f1})
VT2    mid     0    sin(0 {emf} {f2})
RS     emf     rfin 50
RL     rfout   0    50
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

* IM3 lies 50 to 70 dB under the tones. Trapezoidal steps of 2.5 ps at reltol 1e-5 give the
* IIP3 of 1.25 ps or reltol 1e-6 within 0.2 dB there; gear or 4-5 ps steps move IM3 by 3 dB,
* and 80 dB under the tones reltol 1e-5 is 1 dB off.
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=trap reltol=1e-5 gminfactor=3
* The bias starts from its operating point, and the base's bias network settles the tones'
* rectified part in tens of ns; the 100 ns window of whole beat periods starts at 100 ns.
.control
save rfout
tran 2.5p 200n 99n 2.5p
set wr_singlescale
wrdata lna_twotone.dat rfout
.endc
.end
