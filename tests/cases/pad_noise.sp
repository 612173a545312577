matched 6 dB pi pad at 85 C, known noise figure for iguma.measure noise
* ----------------------------------------------------------------------------------------------
* pad_noise.sp: matched 6 dB pad at 85 C of known noise figure
* ----------------------------------------------------------------------------------------------
* F = 1 + (L - 1) T / 290 K: L = 10^0.6 = 3.981 and T = 358.15 K give NF = 6.704 dB.
* .temp sets the pad's resistors, none of which takes temp=; source and load stay noiseless, as
* in the LNA's noise bench.
.temp 85

* ---- pad between source and load -------------------------------------------------------------
V1   src 0   dc 0 ac 1          $ source EMF of 1 V, so |H| = |V(out)|
RS   src in  50 noisy=0         $ its noise put back at 290 K by iguma.measure
R1   in  0   150.48             $ shunt arm Z0 (K+1)/(K-1), K = 10^(6/20) = 1.9953: 150.476 ohm
R2   in  out 37.352             $ series arm Z0 (K^2-1)/(2K): 37.3519 ohm
R3   out 0   150.48             $ shunt arm, as R1
RL   out 0   50 noisy=0         $ 50 ohm load, noiseless

* ---- analysis --------------------------------------------------------------------------------
* 21 points, 50 MHz apart: 5.15, 5.5 and 5.85 GHz among them
.noise v(out) V1 lin 21 5e9 6e9
.ac lin 21 5e9 6e9

.control
set wr_singlescale
set wr_vecnames
run
setplot ac1
let on = noise1.onoise_spectrum
let hmag = mag(v(out))
wrdata noise.dat on hmag
.endc
.end
