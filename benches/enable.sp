Iguma enable: start-up of the bias after EN rises, Q1's settling, supply power and the IREF pin
* ----------------------------------------------------------------------------------------------
* enable.sp: bias start-up after EN rises, power and IREF
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- supply, enable and reference ------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff
VDD    vdd      0        {vdd}
VEN    en_src   0        pwl(0 0 100n 0 101n {vdd})
REN    en_src   en       1k
VBY    by_src   0        0
RBY    by_src   byp      1k
XREF   iref_s   vdd      bench_iref

* ---- pin current sensors ---------------------------------------------------------------------
* VIDD senses the VDD pin alone: the bench mirror draws from vdd beside it.
VIM    iref_s   iref     0
VIDD   vdd      vdd_pin  0

* ---- ports and device ------------------------------------------------------------------------
* both RF ports in 50 ohm, no tone
RS     rfin     0        50
RL     rfout    0        50
XDUT   rfin     rfout    en  iref  byp  vdd_pin  0  iguma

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
save v(vdd) v(en) v(iref) i(vidd) i(vim) v(xdut.xcore.b) v(xdut.xcore.qc)
save i(l.xdut.le1) i(l.xdut.le2) i(l.xdut.le3)
* Limit the step to 1 ns: it follows the base-path poles and times settle_us to about 1 ns.
tran 0.2n 3u 0 1n

* Q1's current as its emitter current, through Le1-Le3 (Ib under 0.4 % of it)
let ie = i(l.xdut.le1) + i(l.xdut.le2) + i(l.xdut.le3)

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata enable.dat ie v(iref)

let supply = v(vdd)[0]
let vhalf = supply / 2

* measures
* A failed measure leaves its name unset, and the first line that uses it stops ngspice: the run
* then gives no figures rather than wrong ones.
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

* ---- figures ---------------------------------------------------------------------------------
* settle: EN at vdd/2 until Q1 stays within 1 % of final; 99 if it is not within 1 % at the end
let settle = (t_set - t_en) * 1e6
if err_tail >= 0.01
  let settle = 99
end

* power from the VDD and IREF pin currents
let power = supply * (ivdd_on + iref_on) * 1e3
let off = abs(ivdd_off) * 1e6

* Q1's base-collector voltage, at most +0.4 V
let vbc = vb_on - vqc_on

* Q1's current: 5.5 mA within 5 %, 55 times IREF by design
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
