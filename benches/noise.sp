Iguma noise: noise figure of the packaged LNA from .noise, 5.15-5.85 GHz
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* The 50 ohm source and load are noiseless (noisy=0) and no resistor has temp=: ngspice-45 puts a
* resistor given temp= at the wrong noise temperature (DR-1). The source is then referred to 290 K
* in the post: F = 1 + N_out / (4 k 290 Rs |H|^2), H from the source EMF to RFOUT (iguma.measure).
* The device noise is at the corner's temperature. Default sparse solver (KLU breaks .noise).
.include ../circuits/iguma.spice
.include bench_iref.spice
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror into IREF (benches/bench_iref.spice)
XREF iref vdd bench_iref
VEMF emf 0 dc 0 ac 1
RS emf rfin 50 noisy=0
RL rfout 0 50 noisy=0
XDUT rfin rfout en iref vdd 0 iguma
.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(rfout) VEMF lin 71 5.15e9 5.85e9
ac lin 71 5.15e9 5.85e9
let hmag = mag(v(rfout))
let on = noise1.onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat on hmag
.endc
.end
