Iguma pad_c: capacitance seen from the RF pad at 5.5 GHz
* ----------------------------------------------------------------------------------------------
* pad_c.sp: RF pad capacitance at 5.5 GHz
* ----------------------------------------------------------------------------------------------
.include ../circuits/iguma_pad.spice

* ---- supply and pad drive --------------------------------------------------------------------
* models, corner, temperature and {vdd} from signoff; the pad sits at 0 V, as RFIN does
VDD    vdd      0        {vdd}
VPAD   pad      0        dc 0 ac 1
XDUT   pad      vdd      0        iguma_pad

* ---- analysis --------------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 5.5g 5.5g

* VPAD's current flows into its plus node, so the pad draws minus that
let admittance = -i(vpad)
let pad_c = imag(admittance) / (2 * pi * 5.5e9) * 1e15
let pad_g = real(admittance) * 1e6

echo "pad_c_ff = $&pad_c"
echo "pad_g_us = $&pad_g"
.endc
.end
