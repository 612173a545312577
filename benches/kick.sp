Iguma kick: ringing after short current kicks into tank 1 and the cascode gate, EN high, no tone
* ----------------------------------------------------------------------------------------------
* kick.sp: ring-down after current kicks into T1 and VCAS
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
RS     rfin    0      50
RL     rfout   0      50
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

* ---- kicks -----------------------------------------------------------------------------------
* K and mu cannot show an internal oscillation; a kick into each internal node can.
* 1 mA for 20 ps with 2 ps edges, out of the node into ground: T1 at 10 ns, VCAS at 40 ns
IK1    xdut.t1          0    pulse(0 1m 10n 2p 2p 18p 1)
IK2    xdut.xcore.vcas  0    pulse(0 1m 40n 2p 2p 18p 1)

* ---- analysis --------------------------------------------------------------------------------
* gear and the tighter reltol carry the kit's MOS and the self-heating npn13G2 through the
* turn-on from zero current.
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=gear reltol=1e-4 gminfactor=3
* Where gmin and source stepping both fail, the operating point comes from a 10 us supply ramp
* rather than ngspice's default start from zero at full supply (design notes 38).
.control
set num_threads=1
optran 1 1 1 10n 20u 10u
save xdut.t1 xdut.xcore.vcas xdut.gndc
tran 2p 70n 0 2p

* excursions from each node's value just before its kick
meas tran t1_0 find v(xdut.t1) at=9.9n
meas tran vcas_0 find v(xdut.xcore.vcas) at=39.9n
let d1 = abs(v(xdut.t1) - t1_0)
let d2 = abs(v(xdut.xcore.vcas) - vcas_0)

* peak, then the largest excursion 5-25 ns after the kick
meas tran pk1 max d1 from=10n to=15n
meas tran late1 max d1 from=15n to=35n
meas tran pk2 max d2 from=40n to=45n
meas tran late2 max d2 from=45n to=65n

* ring-down; a stable LNA is far below -40 dB
let r1 = 20*log10(late1/pk1)
let r2 = 20*log10(late2/pk2)
let ring = max(r1, r2)

* The core's ground must move against node 0 during the T1 kick: a core ground merged with node 0
* (ngspice's GND alias, without no_auto_gnd) would hide the ground downbonds.
let dg = abs(v(xdut.gndc))
meas tran gnd_pk max dg from=10n to=15n
let gnd_mv = gnd_pk*1000

echo "ring_t1_db = $&r1"
echo "ring_vcas_db = $&r2"
echo "ring_db = $&ring"
echo "gnd_kick_mv = $&gnd_mv"
.endc
.end
