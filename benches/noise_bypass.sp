Iguma noise_bypass: noise figure of the bypass path from .noise, 5.15-5.85 GHz
* ----------------------------------------------------------------------------------------------
* noise_bypass.sp: noise figure in bypass, 5.15-5.85 GHz
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma.spice
.include bench_iref.spice

* ---- supply, enable and reference ------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff
VDD    vdd     0    {vdd}
VEN    en_src  0    {vdd}
REN    en_src  en   1k
VBY    by_src  0    {vdd}
RBY    by_src  byp  1k
XREF   iref    vdd  bench_iref

* ---- source, load and device -----------------------------------------------------------------
* Keep source and load noiseless and give no resistor temp=: ngspice-45 puts a resistor with temp=
* at the wrong noise temperature. iguma.measure puts the source's noise back at 290 K.
VEMF   emf     0      dc 0 ac 1
RS     emf     rfin   50  noisy=0
RL     rfout   0      50  noisy=0
XDUT   rfin    rfout  en  iref  byp  vdd  0  iguma

* ---- analysis --------------------------------------------------------------------------------
* Keep the default sparse solver: KLU breaks .noise.
* Gmin steps of a third, not a tenth, carry the operating point past the rail clamp's fold
* (design notes 35).
.options method=gear reltol=1e-4 gminfactor=3
* Where gmin and source stepping both fail, the operating point comes from a 10 us supply ramp
* rather than ngspice's default start from zero at full supply (design notes 38).
.control
set num_threads=1
optran 1 1 1 10n 20u 10u
noise v(rfout) VEMF lin 71 5.15e9 5.85e9

* output noise, and |H| from EMF to RFOUT as the ratio of output to input-referred noise: one
* analysis, so that the gain is taken at the noise run's own operating point
setplot noise1
let on = onoise_spectrum
let hmag = onoise_spectrum / inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat on hmag
.endc
.end
