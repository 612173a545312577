Iguma loop: the bias block's feedback loop after a kick into the IREF pin, EN high, no tone
* Plain ngspice deck; signoff supplies the models, corner, temperature and {vdd}.
* iguma_bias drives the replica's base from its collector through a follower loop (M3, a pmos
* mirror, node X). Its stability is shown by a kick: 100 uA for 1 ns (100 fC) into the IREF pin
* at 400 ns, long after start-up, with both RF ports in 50 ohm. ring_bias_db compares the pin's
* largest excursion from its settled value (the mean over 900 ns-1 us) between 600 ns and 1 us,
* 200 ns after the kick and later, with the peak excursion; the loop's crossover is 10-20 MHz,
* so a stable loop has died down by far more than 40 dB by then.
.include ../circuits/iguma.spice
.include bench_iref.spice
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
* bench reference: 100 uA through a 1:1 pmos mirror into IREF (benches/bench_iref.spice)
XREF iref vdd bench_iref
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout en iref vdd 0 iguma
IK iref 0 pulse(0 100u 400n 0.1n 0.1n 1n 1)
.options method=gear reltol=1e-4
.control
set num_threads=1
save iref
tran 50p 1u 0 50p
meas tran iref_0 avg v(iref) from=900n to=1u
let d = abs(v(iref) - iref_0)
meas tran pk max d from=400n to=600n
meas tran late max d from=600n to=1u
let r = 20*log10(late/pk)
echo "ring_bias_db = $&r"
.endc
.end
