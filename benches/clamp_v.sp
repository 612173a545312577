Iguma clamp_v: the rail clamp in a +2 kV HBM zap, its hold time, a supply ramp and its leakage
* ----------------------------------------------------------------------------------------------
* clamp_v.sp: HBM zap, hold time, power-up ramp and leakage of the rail clamp
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma_clamp.spice

* Four copies of the clamp share one transient of 12 us; none is connected to another.

* ---- HBM zap into the unpowered clamp ------------------------------------------------------------
* 100 pF charged to 2 kV, 7.5 uH and 1.5 kohm in series; the relay closes at t = 0 through uic.
CHBM   hv       0        100p     ic=2000
LHBM   hv       hl       7.5u
RHBM   hl       zap      1.5k
XZAP   zap      0        trig_zap  iguma_clamp

* ---- a 10 ns edge to the corner's supply: the detector's hold time ------------------------------
VSTEP  step     0        pwl(0 0 10n {vdd})
XSTEP  step     0        trig_step iguma_clamp

* ---- 10 us supply ramp ---------------------------------------------------------------------------
VRAMP  ramp     0        pwl(0 0 10u {vdd})
VIRAMP ramp     ramp_pin 0
XRAMP  ramp_pin 0        trig_ramp iguma_clamp

* ---- leakage at the corner's supply ------------------------------------------------------------
* The copy starts in its operating state (det at GND, n1 at the supply, TRIG low), so it is off
* from t = 0; its current is averaged over the last microsecond.
VLEAK  leak     0        {vdd}
VILEAK leak     leak_pin 0
XLEAK  leak_pin 0        trig_leak iguma_clamp
.ic v(xleak.det)=0 v(xleak.n1)={vdd} v(trig_leak)=0

* ---- analysis --------------------------------------------------------------------------------
* The rail rises by 1 V in the zap's first 0.2 ns, before TRIG follows, so the step is held to
* 0.1 ns for the first 100 ns by the breakpoints of VPACE, which drives nothing.
VPACE  pace     0        pulse(0 1 0 0.05n 0.05n 0 0.1n 1000)
RPACE  pace     0        1k
.options method=gear reltol=1e-4

.control
set num_threads=1
save zap trig_zap xzap.det xzap.n1 step trig_step ramp_pin xramp.det trig_ramp i(viramp) i(vileak)
tran 0.1n 12u 0 5n uic

* peak across the clamp over the 3 us window
meas tran clamp_v max v(zap) from=0 to=3u
meas tran tail_v max v(zap) from=300n to=3u

* The chain drives TRIG while inverter 1's output n1 stays under half the rail. Where n1 holds to
* the end of the window, the measure finds no crossing and on_us is the window, 3 us.
let on_time = 3e-6
let driven = 0.5 * v(zap) - v(xzap.n1)
meas tran on_time when driven=0 fall=last from=5n to=3u
let held = v(trig_step) - 0.5 * v(step)
meas tran hold_time when held=0 fall=1 from=20n

* ramp: det's rise over GND, TRIG's peak and the clamp's peak current
meas tran ramp_det max v(xramp.det) from=0 to=10u
meas tran ramp_trig max v(trig_ramp) from=0 to=12u
meas tran ramp_ipeak max i(viramp) from=0 to=12u
meas tran leak avg i(vileak) from=11u to=12u

let on_us = on_time * 1e6
let hold_us = hold_time * 1e6
let leak_ua = leak * 1e6
let ramp_ma = ramp_ipeak * 1e3
echo "clamp_v = $&clamp_v"
echo "tail_v = $&tail_v"
echo "on_us = $&on_us"
echo "hold_us = $&hold_us"
echo "leak_ua = $&leak_ua"
echo "ramp_det_v = $&ramp_det"
echo "ramp_trig_v = $&ramp_trig"
echo "ramp_ma = $&ramp_ma"
.endc
.end
