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
* Rs, about 410 ohm of rppd, wide enough for the 25 mA that the secondary diodes carry in a zap.
* IREF's 100 uA drops 40 mV in it.
XRs    PAD  CORE GND      rppd w=4u l=6u
XDs1   GND  CORE          dantenna w=2u l=2u
XDs2   CORE VDD           dpantenna w=2u l=2u
.ends iguma_pad_in
