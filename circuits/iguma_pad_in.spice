* ----------------------------------------------------------------------------------------------
* iguma_pad_in.spice: control pad with primary and secondary protection
* ----------------------------------------------------------------------------------------------
* The primary diodes hold the pad within about 11 V of the rails during a 2 kV zap; the
* secondary stage drops the rest in Rs, so that no thin-oxide gate behind CORE sees the pad.
.subckt iguma_pad_in PAD CORE VDD GND TRIG

* ---- primary clamps ----------------------------------------------------------------------------
* The drawn bondpad is left out as in iguma_pad.
XDn    VDD  PAD  GND  diodevss_2kv
XDp    VDD  PAD  GND  diodevdd_2kv

* ---- secondary stage ---------------------------------------------------------------------------
* Rs, about 800 ohm of rppd, 4 um wide for the 12-25 mA that the secondary devices carry in a
* zap. IREF's 100 uA drops 80 mV in it. At half this, a zap with VDD grounded puts more current
* into CORE than the pull-down can sink with its gate at the 0.85 V rail.
XRs    PAD  CORE GND      rppd w=4u l=12u

* A gate-tied MOS clamps CORE with its drain junction and its channel; the kit's antenna diodes
* carry tens of kohm in series and clamp nothing. The nmos is the clamp for negative zaps.
* The pmos is 50 um because its channel, not its junction, then carries the current: at 0.73 V
* over the rail it sinks about 4 mA, where 10 um sinks 0.8 mA. Together about 30 fF, and 0.1 uA of
* leakage into CORE at ff and 85 C.
XMn    CORE GND  GND GND  sg13_lv_nmos w=10u l=0.13u ng=8
XMp    CORE VDD  VDD VDD  sg13_lv_pmos w=50u l=0.13u ng=16

* ---- pull-down ---------------------------------------------------------------------------------
* Mt sinks Rs's current to GND while the rail clamp conducts, since the pmos above holds CORE
* 0.8-1 V over the rail. Its gate can rise no higher than the rail, 0.85 V in a zap with VDD
* grounded, where at ss and -40 C 150 um holds CORE at 1.37 V and 100 um at 1.55 V. It puts
* 95 fF on CORE, and 0.45 uA of leakage at ff and 85 C with CORE at the supply (8 nA at tt).
XMt    CORE GATE GND GND  sg13_lv_nmos w=150u l=0.13u ng=24

* TRIG reaches Mt's gate through Rt, and Ct lifts the gate with VDD, because TRIG lags the rail in
* a zap: with VDD open it is at 0.55 V when the rail is at 1.3 V (0.6 ns), and with VDD grounded
* it stays 0.3-0.5 V under the 0.85 V rail for 5 ns. With its gate on TRIG, Mt let CORE reach 2.1
* and 1.9 V then. Ct takes the gate to 80 % of the rail or more at once, and Rt Ct, about 18 ns,
* holds it there until TRIG is up. A 10 us supply ramp lifts the gate by 2 mV.
XCt    GATE VDD           cap_cmim w=30u l=16u
XRt1   TRIG r1   GND      rppd w=0.5u l=12u
XRt2   r1   r2   GND      rppd w=0.5u l=12u
XRt3   r2   r3   GND      rppd w=0.5u l=12u
XRt4   r3   GATE GND      rppd w=0.5u l=12u
.ends iguma_pad_in
