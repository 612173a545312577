Iguma function: the whole LNA enabled from EN amplifies a 5.5 GHz tone between 50 ohm ports
* ----------------------------------------------------------------------------------------------
* function.sp: gain of a 5.5 GHz tone after EN rises
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- tone ------------------------------------------------------------------------------------
* -40 dBm available from 50 ohm
.param ftone=5.5e9 emf=6.3246e-3
* the same values as vectors for the control section
.csparam ftone_c={ftone} emf_c={emf}

* ---- supply, enable and reference ------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff
VDD    vdd     0    {vdd}
VEN    en_src  0    pwl(0 0 10n 0 11n {vdd})
REN    en_src  en   1k
VBY    by_src  0    0
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref

* ---- source, load and device -----------------------------------------------------------------
VEMF   emf     0      sin(0 {emf} {ftone})
RS     emf     rfin   50
RL     rfout   0      50
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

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
* Step T/32 (5.682 ps), under the T/30 limit. Only RFOUT is saved, and only from 0.999 us on,
* to keep the run short.
save rfout
tran 5.68182p 1.01u 0.999u 5.68182p

* uniform grid, 32 points a cycle
linearize rfout

* tone's Fourier component over 55 whole cycles, 1.000-1.010 us
let tw = time - 1u
let win = (tw ge -1e-15) and (tw lt 10n - 1e-15)
let ph = 2*pi*ftone_c*tw
let a = mean(v(rfout)*cos(ph)*win)
let b = mean(v(rfout)*sin(ph)*win)
let share = mean(win)
let amp = 2*sqrt(a*a + b*b)/share

* gain = 20 log10(2 A(RFOUT) / EMF), S21 between 50 ohm ports
let gain = 20*log10(2*amp/emf_c)
let amp_mv = amp*1000
echo "out_mv = $&amp_mv"
echo "gain_db = $&gain"
.endc
.end
