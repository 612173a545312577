Iguma loop: the bias block's feedback loop after a kick into the IREF pin, EN high, no tone
* ----------------------------------------------------------------------------------------------
* loop.sp: bias feedback loop's ring-down after an IREF kick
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

* ---- kick ------------------------------------------------------------------------------------
* 100 uA for 1 ns (100 fC) into the IREF pin at 400 ns, long after start-up
IK     iref    0    pulse(0 100u 400n 0.1n 0.1n 1n 1)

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
save iref
tran 50p 1u 0 50p

* excursion from the settled value, the mean over 900 ns-1 us
meas tran iref_0 avg v(iref) from=900n to=1u
let d = abs(v(iref) - iref_0)

* peak, then the largest excursion from 200 ns after the kick
* The loop crosses over at 10-20 MHz: a stable loop has died down far below -40 dB by 600 ns.
meas tran pk max d from=400n to=600n
meas tran late max d from=600n to=1u
let r = 20*log10(late/pk)
echo "ring_bias_db = $&r"
.endc
.end
