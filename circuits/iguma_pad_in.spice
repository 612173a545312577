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
* Rs, about 410 ohm of rppd, wide enough for the 25 mA that the secondary devices carry in a zap.
* IREF's 100 uA drops 40 mV in it.
XRs    PAD  CORE GND      rppd w=4u l=6u

* A gate-tied MOS clamps CORE with its drain junction and its channel; the kit's antenna diodes
* carry tens of kohm in series and clamp nothing. At 25 mA, 10 um holds CORE 0.95-1.06 V past its
* rail from ff at 85 C to ss at -40 C, and 20 um at most 30 mV closer. Eight 1.25 um fingers hold
* about 25 mV closer than four. Together about 11 fF, and at most 40 nA of leakage at ff and 85 C.
XMn    CORE GND  GND GND  sg13_lv_nmos w=10u l=0.13u ng=8
XMp    CORE VDD  VDD VDD  sg13_lv_pmos w=10u l=0.13u ng=8

* ---- trigger pull-down -----------------------------------------------------------------------
* TRIG is the rail clamp's trigger, near the clamped rail in a zap and at 0 V in operation, and
* must never float. In a positive zap the pmos above would hold CORE about 1 V over the clamped
* rail, so Mt must sink all of Rs's 25-30 mA with its gate only at that rail. At ss and 85 C with
* TRIG at 1.2 V it carries 0.33 mA/um at 1 V, so 50 um saturates under 25 mA and hands the current
* back to the pmos (CORE at 2.1 V). 100 um holds CORE at 0.28 V at 25 mA and 0.48 V at 30 mA
* there. In operation it adds 62-79 fF to CORE and 0.3 uA of leakage at ff and 85 C (5 nA at tt).
XMt    CORE TRIG GND GND  sg13_lv_nmos w=100u l=0.13u ng=16
.ends iguma_pad_in
