Iguma twotone_bypass: two tones 20 MHz apart at 5.5 GHz through the bypass path
* ----------------------------------------------------------------------------------------------
* twotone_bypass.sp: bypass linearity, supply current and Q1's base swing
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- tones -----------------------------------------------------------------------------------
* -5 dBm a tone, available from 50 ohm: 15 dB under the +10 dBm that the bypass must reach.
.param f1=5.49e9 f2=5.51e9 pin_dbm=-5
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* ---- supply, mode and reference --------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff; EN high, BYP high
VDD    vdd     0        {vdd}
VEN    en_src  0        {vdd}
REN    en_src  en       1k
VBY    by_src  0        {vdd}
RBY    by_src  byp      1k
XREF   iref    vdd      bench_iref

* VIDD senses the VDD pin alone: the bench mirror draws from vdd beside it.
VIDD   vdd     vdd_pin  0

* ---- two tones from 50 ohm, 50 ohm load ------------------------------------------------------
VT1    emf     mid      sin(0 {emf} {f1})
VT2    mid     0        sin(0 {emf} {f2})
RS     emf     rfin     50
RL     rfout   0        50
XDUT   rfin    rfout    en  iref  byp  vdd_pin  0  iguma

* ---- analysis --------------------------------------------------------------------------------
* IM3 lies about 45 dB under the tones. Trapezoidal steps of 2.5 ps at reltol 1e-5 resolve it, as
* in the model bench's two-tone.
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold; here
* the plain Newton start, which fails on this circuit anyway, is skipped as well (design notes 35).
.options method=trap reltol=1e-5 gminfactor=3 noopiter
* The switch nodes' 25 kohm and the base's bias network settle the tones' rectified part within
* 40 ns; the window of whole beat periods is 50-150 ns.
* Where gmin and source stepping both fail, the operating point comes from a 10 us supply ramp
* rather than ngspice's default start from zero at full supply (design notes 38).
.control
set num_threads=1
optran 1 1 1 10n 20u 10u
save v(emf) v(rfout) i(vidd) v(xdut.xcore.b)
tran 2.5p 150n 0 2.5p

set wr_singlescale
wrdata twotone_bypass.dat v(emf) v(rfout)

* A failed measure leaves its name unset, and the first line that uses it stops ngspice.
meas tran idd_avg avg i(vidd) from=50n to=150n
meas tran idd_max max i(vidd) from=50n to=150n
meas tran b_max max v(xdut.xcore.b) from=50n to=150n

* The average is the leakage of parts that are off, a few uA or less; at ss_cold it is within
* the run's numerical noise of zero, so its magnitude is printed.
let supply_ua = abs(idd_avg) * 1e6
let peak_ma = idd_max * 1e3
echo "supply_ua = $&supply_ua"
echo "supply_peak_ma = $&peak_ma"
echo "b_peak_v = $&b_max"
.endc
.end
