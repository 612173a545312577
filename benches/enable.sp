Iguma enable: start-up of the bias after EN rises, Q1's settling, supply power and the IREF pin
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* EN rises at 100 ns (0 to vdd, 1 ns edges) through 1 kohm; IREF comes from an sg13_lv_pmos mirror
* on the bench supply, with the ideal 100 uA only on its diode side (DR-4); RFIN and RFOUT each in
* 50 ohm to ground, no tone. The bench is about bias, not RF: a 1 ns step limit resolves the
* base-path poles (at most 45 ns, DR-9) and places the settling time to about 1 ns.
* Q1's current is its emitter current, the sum of the three emitter downbonds Le1-Le3 (Ic + Ib,
* Ib under 0.4 % of it at every corner); final = its mean over the last 0.3 us.
* Figures:
*   settle_us   time from V(EN) at the pin crossing vdd/2 until Q1's current stays within 1 % of final
*   power_mw    vdd times (VDD pin current + IREF pin current), mean over the last 0.3 us, EN high
*   off_ua      VDD pin current with EN low, mean over 50-95 ns
*   iref_on_v   V(IREF) with EN high (mean over the last 0.3 us); iref_off_v at 90 ns, EN low
*   vbc_q1_v    Q1's base-collector voltage with EN high (DR-10: at most +0.4 V)
*   ic_q1_ma    Q1's final current (architecture: 5.5 mA within 5 %)
*   ic_ratio    Q1's final current over the IREF pin current (55 by design)
* A measure that fails voids the run (its name is then unset and the lines that use it stop
* ngspice); a current that is not within 1 % over the last 0.3 us prints settle_us = 99.
.include ../circuits/iguma.spice
.include bench_iref.spice
VDD vdd 0 {vdd}
VEN en_src 0 pwl(0 0 100n 0 101n {vdd})
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror (benches/bench_iref.spice), into IREF
XREF iref_s vdd bench_iref
* VIM senses the IREF pin current
VIM iref_s iref 0
* VIDD senses the VDD pin current alone (the bench mirror draws from vdd beside it)
VIDD vdd vdd_pin 0
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout en iref vdd_pin 0 iguma
* gear and the tighter reltol keep SG13G2's MOS and the self-heating npn13G2 going through
* the turn-on from zero current (kit notes); nothing else is set.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(en) v(iref) i(vidd) i(vim) v(xdut.xcore.b) v(xdut.xcore.qc)
save i(l.xdut.le1) i(l.xdut.le2) i(l.xdut.le3)
tran 0.2n 3u 0 1n
let ie = i(l.xdut.le1) + i(l.xdut.le2) + i(l.xdut.le3)
let supply = v(vdd)[0]
let vhalf = supply / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran ic_fin avg ie from=2.7u to=3u
let err = abs(ie / ic_fin - 1)
meas tran err_tail max err from=2.7u to=3u
meas tran t_set when err=0.01 cross=last
meas tran ivdd_on avg i(vidd) from=2.7u to=3u
meas tran iref_on avg i(vim) from=2.7u to=3u
meas tran ivdd_off avg i(vidd) from=50n to=95n
meas tran v_iref_on avg v(iref) from=2.7u to=3u
meas tran v_iref_off find v(iref) at=90n
meas tran vb_on avg v(xdut.xcore.b) from=2.7u to=3u
meas tran vqc_on avg v(xdut.xcore.qc) from=2.7u to=3u
let settle = (t_set - t_en) * 1e6
if err_tail >= 0.01
  let settle = 99
end
let power = supply * (ivdd_on + iref_on) * 1e3
let off = abs(ivdd_off) * 1e6
let vbc = vb_on - vqc_on
let icq1 = ic_fin * 1e3
let ratio = ic_fin / iref_on
echo "settle_us = $&settle"
echo "power_mw = $&power"
echo "off_ua = $&off"
echo "iref_on_v = $&v_iref_on"
echo "iref_off_v = $&v_iref_off"
echo "vbc_q1_v = $&vbc"
echo "ic_q1_ma = $&icq1"
echo "ic_ratio = $&ratio"
.endc
.end
