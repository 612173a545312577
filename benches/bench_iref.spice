* ----------------------------------------------------------------------------------------------
* bench_iref.spice: the benches' 100 uA reference into IREF
* ----------------------------------------------------------------------------------------------
* Bench equipment, not part of the IP. The ideal source feeds only the mirror's diode side, so the
* pin sees a real source with finite compliance.
.subckt bench_iref IOUT VDD
IREF0  pd    0   100u                                      $ ideal reference
XMPD   pd    pd  VDD VDD  sg13_lv_pmos w=40u l=0.5u ng=4   $ diode side, 1:1
XMPO   IOUT  pd  VDD VDD  sg13_lv_pmos w=40u l=0.5u ng=4   $ 98.0-103.7 uA over the corners
.ends bench_iref
