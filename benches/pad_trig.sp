Iguma pad_trig: control pad's CORE in a positive zap, and its load in operation
* ----------------------------------------------------------------------------------------------
* pad_trig.sp: control pad with TRIG high in a zap and low in operation
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma_pad_in.spice

* ---- zap: clamped rail and TRIG at 1.2 and 1.5 V ---------------------------------------------
* The pad stands about 11 V over the clamped rail and Rs carries 25-30 mA into CORE. The current
* is forced into CORE so that the primary diodes take none of it. The lower rail is the weaker
* gate drive; 30 mA stands for Rs at its low corner.
VR12   r12      0        1.2
XZ25   p25      c25      r12      0        r12      iguma_pad_in
IZ25   0        c25      25m
XZ30   p30      c30      r12      0        r12      iguma_pad_in
IZ30   0        c30      30m
VR15   r15      0        1.5
XZ15   p15      c15      r15      0        r15      iguma_pad_in
IZ15   0        c15      25m

* ---- operation: TRIG low, CORE held at 0 V and at the supply ---------------------------------
VDD    vdd      0        {vdd}
XLO    plo      clo      vdd      0        0        iguma_pad_in
VLO    clo      0        dc 0 ac 1
XHI    phi      chi      vdd      0        0        iguma_pad_in
VHI    chi      0        dc {vdd} ac 1

* ---- analysis --------------------------------------------------------------------------------
.control
set num_threads=1
op
let core_v     = v(c25)
let core_30_v  = v(c30)
let core_15_v  = v(c15)
let leak_na    = i(vhi) * -1e9
echo "core_v = $&core_v"
echo "core_30_v = $&core_30_v"
echo "core_15_v = $&core_15_v"
echo "leak_na = $&leak_na"

ac lin 1 1meg 1meg
let c_low_ff  = imag(-i(vlo)) / (2 * pi * 1e6) * 1e15
let c_high_ff = imag(-i(vhi)) / (2 * pi * 1e6) * 1e15
echo "c_low_ff = $&c_low_ff"
echo "c_high_ff = $&c_high_ff"
.endc
.end
