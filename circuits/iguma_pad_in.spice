* ----------------------------------------------------------------------------------------------
* iguma_pad_in.spice: control pad with primary and secondary protection
* ----------------------------------------------------------------------------------------------
* The primary diodes hold the pad within about 11 V of the rails during a 2 kV zap; the
* secondary stage drops the rest in Rs, so that no thin-oxide gate behind CORE sees the pad.
.subckt iguma_pad_in PAD CORE VDD GND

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
.ends iguma_pad_in
