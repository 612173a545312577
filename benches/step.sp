Iguma step: Q1's current and the bypass switch's gates as BYP falls and rises
* ----------------------------------------------------------------------------------------------
* step.sp: mode change from bypass to high gain and back, no tone
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- supply, mode and reference --------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff. EN stays high; BYP starts high (bypass),
* falls at 100 ns (high gain) and rises again at 2.1 us, with 1 ns edges through 1 kohm.
VDD    vdd      0        {vdd}
VEN    en_src   0        {vdd}
REN    en_src   en       1k
VBY    by_src   0        pwl(0 {vdd} 100n {vdd} 101n 0 2.1u 0 2.101u {vdd})
RBY    by_src   byp      1k
XREF   iref     vdd      bench_iref

* ---- ports and device ------------------------------------------------------------------------
RS     rfin     0        50
RL     rfout    0        50
XDUT   rfin     rfout    en  iref  byp  vdd  0  iguma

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
save v(vdd) v(byp) v(xdut.xcore.sg1) v(xdut.xcore.sg2) i(l.xdut.le1) i(l.xdut.le2) i(l.xdut.le3)
* Limit the step to 1 ns: it follows the base-path poles and times the figures to about 1 ns.
tran 0.2n 3.1u 0 1n

* Q1's current as its emitter current, through Le1-Le3 (Ib under 0.4 % of it)
let ie = i(l.xdut.le1) + i(l.xdut.le2) + i(l.xdut.le3)

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.dat ie v(xdut.xcore.sg1) v(byp)

let supply = v(vdd)[0]
let vhalf = supply / 2
let vgate = 0.9 * supply

* A failed measure leaves its name unset, and the first line that uses it stops ngspice: the run
* then gives no figures rather than wrong ones.
meas tran t_fall when v(byp)=$&vhalf fall=1
meas tran t_rise when v(byp)=$&vhalf rise=1
meas tran ic_bypass avg ie from=50n to=95n
meas tran ic_gain avg ie from=1.8u to=2.1u
let err = abs(ie / ic_gain - 1)
meas tran err_tail max err from=1.8u to=2.1u
meas tran t_set when err=0.01 cross=last from=100n to=2.1u
let share = ie / ic_gain
meas tran share_tail max share from=2.9u to=3.1u
meas tran t_off when share=0.01 fall=last from=2.1u to=3.1u
meas tran g1_tail min v(xdut.xcore.sg1) from=2.9u to=3.1u
meas tran g2_tail min v(xdut.xcore.sg2) from=2.9u to=3.1u
meas tran t_g1 when v(xdut.xcore.sg1)=$&vgate rise=last from=2.1u to=3.1u
meas tran t_g2 when v(xdut.xcore.sg2)=$&vgate rise=last from=2.1u to=3.1u

* ---- figures ---------------------------------------------------------------------------------
* Into high gain: BYP at half the supply until Q1 stays within 1 % of its final current. Into
* bypass: until Q1's current stays under 1 % of high gain's and both series gates stay above
* 90 % of the supply. 99 where the end of a window does not hold.
let to_gain = (t_set - t_fall) * 1e6
if err_tail >= 0.01
  let to_gain = 99
end
let last = t_off
if t_g1 > last
  let last = t_g1
end
if t_g2 > last
  let last = t_g2
end
let to_bypass = (last - t_rise) * 1e6
if share_tail >= 0.01 | g1_tail < vgate | g2_tail < vgate
  let to_bypass = 99
end
let step = to_gain
if to_bypass > step
  let step = to_bypass
end
let icq1_ma = ic_gain * 1e3
let icq1_bypass_ua = abs(ic_bypass) * 1e6

echo "to_gain_us = $&to_gain"
echo "to_bypass_us = $&to_bypass"
echo "step_us = $&step"
echo "ic_q1_ma = $&icq1_ma"
echo "ic_q1_bypass_ua = $&icq1_bypass_ua"
.endc
.end
