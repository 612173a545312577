Iguma model check: S-parameters of the packaged LNA in the band, transistor or model stage
* ----------------------------------------------------------------------------------------------
* lna_sp.sp: S21 of the packaged LNA, 5.15-5.85 GHz
* ----------------------------------------------------------------------------------------------
* Runs in the model bench's folder: package.spice is circuits/iguma.spice without its schematic
* core, and core.spice the extracted core, with or without the model in the stage's place. The
* model's cubics hold near the bias point only, so nodeset.spice starts the model LNA's operating
* point from the transistors' one.
.include header.spice
.include bench_iref.spice
.include package.spice
.include core.spice
.include nodeset.spice

* ---- supply, enable and reference ------------------------------------------------------------
VDD    vdd     0    {vdd}
VEN    en_src  0    {vdd}
REN    en_src  en   1k
VBY    by_src  0    0
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref

* ---- ports and device ------------------------------------------------------------------------
VP1    rfin    0    dc 0 ac 1 portnum 1 z0 50
VP2    rfout   0    dc 0 ac 0 portnum 2 z0 50
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=gear reltol=1e-4 gminfactor=3
.control
op
print v(xdut.xcore.b) v(xdut.xcore.qc) v(xdut.emit)

sp lin 15 5.15e9 5.85e9 0
set wr_singlescale
set wr_vecnames
wrdata lna_sp.dat S_2_1 S_1_1
.endc
.end
