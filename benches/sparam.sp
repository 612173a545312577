Iguma sparam: S-parameters of the packaged LNA between 50 ohm ports, 0.1-20 GHz
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* Port 1 at RFIN, port 2 at RFOUT, both returned to GND, the package ground (DR-2).
* EN high through 1 kohm; IREF from an sg13_lv_pmos mirror on the bench supply, with the ideal
* 100 uA only on its diode side (DR-4). Touchstone out, figures by iguma.measure (post).
.include ../circuits/iguma.spice
.include bench_iref.spice
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror into IREF (benches/bench_iref.spice)
XREF iref vdd bench_iref
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout en iref vdd 0 iguma
.csparam Rbase=50
.options method=gear reltol=1e-4
.control
set num_threads=1
sp lin 1991 0.1e9 20e9 0
wrs2p sparam.s2p
.endc
.end
