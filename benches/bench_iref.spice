* bench_iref: the benches' 100 uA reference for the IREF pin (bench equipment, not part of the IP).
* Hand-written. The ideal 100 uA feeds only the diode side of a 1:1 sg13_lv_pmos mirror on the
* bench supply; the mirror's output drives the pin, so the pin sees a real source with finite
* compliance (DR-4). 40 um / 0.5 um; with the pin at 0.49-0.72 V it delivers 98.0-103.7 uA over
* the five corners (enable bench, i(vim), in the CI run at commit ae35fe4).
.subckt bench_iref IOUT VDD
IREF0 pd 0 100u
XMPD pd pd VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMPO IOUT pd VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4
.ends bench_iref
