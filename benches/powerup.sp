Iguma power-up: VDD ramped from 0 in 10 us, EN tied to VDD, the LNA's supply current settling
* ----------------------------------------------------------------------------------------------
* powerup.sp: supply ramp, rail clamp and bias start-up
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- supply ramp, enable and reference -------------------------------------------------------
* models, corner, temperature and {vdd} from signoff
VSUP   vsup     0        pwl(0 0 10u {vdd})
RSUP   vsup     vdd      0.5
XREF   iref_s   vdd      bench_iref

* ---- pin current sensor ----------------------------------------------------------------------
* VIDD senses the VDD pin alone; EN's pull-up and the bench mirror draw beside it.
VIDD   vdd      vdd_pin  0
REN    vdd      en       1k
VBY    by_src   0        0
RBY    by_src   byp      1k
VIM    iref_s   iref     0

* ---- ports and device ------------------------------------------------------------------------
RS     rfin     0        50
RL     rfout    0        50
XDUT   rfin     rfout    en  iref  byp  vdd_pin  0  iguma

* ---- analysis --------------------------------------------------------------------------------
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=gear reltol=1e-4 gminfactor=3
* Where gmin and source stepping both fail, the operating point comes from a 10 us supply ramp
* rather than ngspice's default start from zero at full supply (design notes 38).
.control
set num_threads=1
optran 1 1 1 10n 20u 10u
save v(vsup) v(vdd) v(vdd_pin) i(vidd) v(xdut.trig) v(xdut.vddc) v(xdut.vddk)
* ngspice keeps one step limit for the whole run: 1 ns holds both the ramp's 20 ns and the
* settling's 1 ns.
tran 1n 13u 0 1n

* the clamp's current through the core's run to it, Rvc of 20 mohm in circuits/iguma.spice; the
* pads' runs carry only diode leakage
let iclamp = (v(xdut.vddc) - v(xdut.vddk)) / 0.02

* measures
let supply = v(vsup)[length(v(vsup)) - 1]
let v99 = 0.99 * supply
meas tran t_99 when v(vdd_pin)=$&v99 rise=1
meas tran idd_fin avg i(vidd) from=12.7u to=13u
let err = abs(i(vidd) / idd_fin - 1)
meas tran err_tail max err from=12.7u to=13u
meas tran t_set when err=0.01 cross=last
meas tran iclamp_ramp max iclamp from=0 to=10u
meas tran trig_ramp max v(xdut.trig) from=0 to=10u

* ---- figures ---------------------------------------------------------------------------------
* powerup: VDD at 99 % until the VDD current stays within 1 % of final; 99 if it never does
let powerup = (t_set - t_99) * 1e6
if powerup < 0
  let powerup = 0
end
if err_tail >= 0.01
  let powerup = 99
end
let clamp = iclamp_ramp * 1e6
let idd = idd_fin * 1e3
let within = t_set * 1e6

echo "powerup_us = $&powerup"
echo "clamp_peak_ua = $&clamp"
echo "trig_ramp_v = $&trig_ramp"
echo "idd_final_ma = $&idd"
echo "idd_within_us = $&within"
.endc
.end
