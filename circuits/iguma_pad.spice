* ----------------------------------------------------------------------------------------------
* iguma_pad.spice: RF pad with the kit's 2 kV diodes
* ----------------------------------------------------------------------------------------------
* The pad is the kit's 80 um bondpad PCell with bottomMetal TM1 (the default stack from Metal3 has
* about three times the capacitance). It is drawn but not listed here: the kit's bondpad model has
* no elements, and the kit's LVS deck, which must match this cell for its ESD diodes, extracts no
* bondpad device. Its capacitance, about 46 fF to substrate, comes from the extracted cell, which
* holds about 86 fF on PAD with the bus and the diodes' own combs. Both diodes are reverse biased
* in operation, about 33 fF (diodevss at 0 V) and 22 fF (diodevdd at 1.2 V) on the pad.
.subckt iguma_pad PAD VDD GND

* ---- primary clamps ----------------------------------------------------------------------------
* Kit order VDD PAD VSS for both
XDn    VDD  PAD  GND  diodevss_2kv
XDp    VDD  PAD  GND  diodevdd_2kv
.ends iguma_pad
