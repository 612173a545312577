Iguma clamp_v: the rail clamp zapped at +2 kV HBM, its leakage and a supply ramp
* ----------------------------------------------------------------------------------------------
* clamp_v.sp: HBM zap, leakage and power-up ramp of the rail clamp
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma_clamp.spice

* ---- HBM zap into the unpowered clamp ------------------------------------------------------------
* 100 pF charged to 2 kV, 7.5 uH and 1.5 kohm in series; the relay closes at t = 0 through uic.
CHBM   hv       0        100p     ic=2000
LHBM   hv       hl       7.5u
RHBM   hl       zap      1.5k
XZAP   zap      0        trig_zap iguma_clamp

* ---- 10 us supply ramp ---------------------------------------------------------------------------
VRAMP  ramp     0        pwl(0 0 10u {vdd})
VIRAMP ramp     ramp_pin 0
XRAMP  ramp_pin 0        trig_ramp iguma_clamp

* ---- supply step: the detector's hold time ------------------------------------------------------
VSTEP  step     0        pwl(0 0 10n {vdd})
XSTEP  step     0        trig_step iguma_clamp

* ---- leakage at the corner's supply ------------------------------------------------------------
* The detector starts charged, so the clamp is off from t = 0.
VLEAK  leak     0        {vdd}
VILEAK leak     leak_pin 0
XLEAK  leak_pin 0        trig_leak iguma_clamp
.ic v(xleak.det)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save zap trig_zap xzap.det step trig_step xstep.det ramp_pin trig_ramp xramp.det i(viramp) leak_pin i(vileak) trig_leak
tran 1n 12u 0 2n uic

meas tran clamp_v max v(zap) from=0 to=3u
let lag = v(ramp_pin) - v(xramp.det)
meas tran ramp_lag max lag from=0 to=10u
meas tran ramp_trig max v(trig_ramp) from=0 to=12u
meas tran ramp_ipeak max i(viramp) from=0 to=12u
let release = v(xzap.det) - 0.5 * v(zap)
meas tran on_time when release=0 rise=1
let hold = v(trig_step) - 0.5 * v(step)
meas tran hold_time when hold=0 fall=1
meas tran tail_v max v(zap) from=300n to=3u
let hold_us = hold_time * 1e6
meas tran leak avg i(vileak) from=11u to=12u
let on_us = on_time * 1e6
let leak_ua = leak * 1e6
let ramp_ma = ramp_ipeak * 1e3
echo "clamp_v = $&clamp_v"
echo "on_us = $&on_us"
echo "hold_us = $&hold_us"
echo "tail_v = $&tail_v"
echo "leak_ua = $&leak_ua"
echo "ramp_lag = $&ramp_lag"
echo "ramp_trig = $&ramp_trig"
echo "ramp_ma = $&ramp_ma"
.endc
.end
