Iguma kick: ringing after short current kicks into tank 1 and the cascode gate, EN high, no tone
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* K and mu are two-port figures and cannot show an internal oscillation (DR-3). Here 20 ps
* current pulses (1 mA, 20 fC) hit T1 at 10 ns and VCAS at 40 ns with the LNA biased, both ports
* in 50 ohm. ring_db compares the largest excursion of the kicked node from 5 ns to 25 ns after
* its pulse with the excursion's peak; a stable LNA has rung down by far more than 40 dB.
* The bias block's own feedback loop has its kick in benches/loop.sp.
* gnd_kick_mv, the core ground's peak excursion during the T1 kick, shows that the core's ground
* is the package's own node behind its downbonds and not the bench's reference.
.include ../circuits/iguma.spice
.include bench_iref.spice
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror into IREF (benches/bench_iref.spice)
XREF iref vdd bench_iref
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout en iref vdd 0 iguma
* the kicks: 1 mA for 20 ps with 2 ps edges, out of the node into ground
IK1 xdut.t1 0 pulse(0 1m 10n 2p 2p 18p 1)
IK2 xdut.xcore.vcas 0 pulse(0 1m 40n 2p 2p 18p 1)
.options method=gear reltol=1e-4
.control
set num_threads=1
save xdut.t1 xdut.xcore.vcas xdut.gndc
tran 2p 70n 0 2p
* excursions from each node's value just before its kick
meas tran t1_0 find v(xdut.t1) at=9.9n
meas tran vcas_0 find v(xdut.xcore.vcas) at=39.9n
let d1 = abs(v(xdut.t1) - t1_0)
let d2 = abs(v(xdut.xcore.vcas) - vcas_0)
meas tran pk1 max d1 from=10n to=15n
meas tran late1 max d1 from=15n to=35n
meas tran pk2 max d2 from=40n to=45n
meas tran late2 max d2 from=45n to=65n
let r1 = 20*log10(late1/pk1)
let r2 = 20*log10(late2/pk2)
let ring = max(r1, r2)
* the core's ground must move against the package ground during the T1 kick: a core ground
* merged with the reference (ngspice's GND alias) would hide DR-2's ground downbonds
let dg = abs(v(xdut.gndc))
meas tran gnd_pk max dg from=10n to=15n
let gnd_mv = gnd_pk*1000
echo "ring_t1_db = $&r1"
echo "ring_vcas_db = $&r2"
echo "ring_db = $&ring"
echo "gnd_kick_mv = $&gnd_mv"
.endc
.end
