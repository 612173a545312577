Iguma sparam: S-parameters of the packaged LNA between 50 ohm ports, 0.1-20 GHz
* ----------------------------------------------------------------------------------------------
* sparam.sp: S-parameters of the packaged LNA, 0.1-20 GHz
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- supply, enable and reference ------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff
VDD    vdd     0    {vdd}
VEN    en_src  0    {vdd}
REN    en_src  en   1k
VBY    by_src  0    0
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref

* ---- ports and device ------------------------------------------------------------------------
* Both ports return to node 0, the package ground; the core's own ground sits behind its downbonds.
VP1    rfin    0    dc 0 ac 1 portnum 1 z0 50
VP2    rfout   0    dc 0 ac 0 portnum 2 z0 50
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

* ---- analysis --------------------------------------------------------------------------------
* Keep Rbase: wrs2p needs it.
.csparam Rbase=50
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=gear reltol=1e-4 gminfactor=3
* Where gmin and source stepping both fail, the operating point comes from a 10 us supply ramp
* rather than ngspice's default start from zero at full supply (design notes 38).
.control
set num_threads=1
optran 1 1 1 10n 20u 10u
sp lin 1991 0.1e9 20e9 0
wrs2p sparam.s2p
.endc
.end
