Iguma function: the whole LNA enabled from EN amplifies a 5.5 GHz tone between 50 ohm ports
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* EN rises at 10 ns (PWL 0 to vdd, 1 ns edges, through 1 kohm); IREF from an sg13_lv_pmos mirror
* on the bench supply with the ideal 100 uA on its diode side only; the tone (-40 dBm available,
* EMF 6.325 mV peak) comes through a 50 ohm source from t = 0, and RFOUT drives 50 ohm.
* The output amplitude is the 5.5 GHz Fourier component over the 55 whole cycles from 1.000 to
* 1.010 us; gain_db = 20 log10(2 A(RFOUT) / EMF), which equals S21 between 50 ohm ports.
* Step T/32 = 5.682 ps, below T/30 (DR-11); only RFOUT is saved, and only from 0.999 us on.
.include ../circuits/iguma.spice
.include bench_iref.spice
.param ftone=5.5e9 emf=6.3246e-3
* the same values as vectors for the control section
.csparam ftone_c={ftone} emf_c={emf}
VDD vdd 0 {vdd}
VEN en_src 0 pwl(0 0 10n 0 11n {vdd})
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror into IREF (benches/bench_iref.spice)
XREF iref vdd bench_iref
VEMF emf 0 sin(0 {emf} {ftone})
RS emf rfin 50
RL rfout 0 50
XDUT rfin rfout en iref vdd 0 iguma
.options method=gear reltol=1e-4
.control
set num_threads=1
save rfout
tran 5.68182p 1.01u 0.999u 5.68182p
* a uniform grid of 32 points a cycle over the whole-cycle window
linearize rfout
let tw = time - 1u
let win = (tw ge -1e-15) and (tw lt 10n - 1e-15)
let ph = 2*pi*ftone_c*tw
let a = mean(v(rfout)*cos(ph)*win)
let b = mean(v(rfout)*sin(ph)*win)
let share = mean(win)
let amp = 2*sqrt(a*a + b*b)/share
let gain = 20*log10(2*amp/emf_c)
let amp_mv = amp*1000
echo "out_mv = $&amp_mv"
echo "gain_db = $&gain"
.endc
.end
