* ----------------------------------------------------------------------------------------------
* iguma_stage.spice: npn13G2 common emitter under an nmos cascode
* ----------------------------------------------------------------------------------------------
* Q1 is 55 emitter units at 0.1 mA each, the density of the Nx=1 replica in iguma_bias, so Q1
* runs at 55 x 100 uA = 5.5 mA (Is scales with Nx). The low density keeps Vbe near 0.79 V at tt
* for headroom under the cascode.
.subckt iguma_stage B EMIT T1 VCAS QC GND

* ---- Q1, eleven units ------------------------------------------------------------------------
* Repeated instances rather than m=, so that each unit draws its own mismatch.
XQ1a   QC B EMIT GND   npn13G2 Nx=5
XQ1b   QC B EMIT GND   npn13G2 Nx=5
XQ1c   QC B EMIT GND   npn13G2 Nx=5
XQ1d   QC B EMIT GND   npn13G2 Nx=5
XQ1e   QC B EMIT GND   npn13G2 Nx=5
XQ1f   QC B EMIT GND   npn13G2 Nx=5
XQ1g   QC B EMIT GND   npn13G2 Nx=5
XQ1h   QC B EMIT GND   npn13G2 Nx=5
XQ1i   QC B EMIT GND   npn13G2 Nx=5
XQ1j   QC B EMIT GND   npn13G2 Nx=5
XQ1k   QC B EMIT GND   npn13G2 Nx=5

* ---- cascode ---------------------------------------------------------------------------------
* 0.25 um, not the minimum: the kit's nmos has a reverse short-channel effect, and at ss -40 C
* its Vgs is 63 mV lower at 0.25 um. With VCAS at vdd that holds Q1's Vbc at +0.37 V at ss_cold,
* under +0.4 V, where 0.13 um gave +0.44 V (design notes 7).
XM1    T1 G1 QC GND    sg13_lv_nmos w=256u l=0.25u ng=64

* Gate resistor, about 10 ohm, at the kit's shortest rppd body. Small on purpose: T1's swing
* reaches the gate through Cgd, and the part of it across Rg returns to the base through QC and
* Q1's Cbc as a negative conductance that grows with Rg. At 100 ohm K fell to 0.29; at 13.5 ohm
* (0.77 um) K was 1.003 near 6.8 GHz at ff_wcs_cold (design notes 2 and 25).
XRg    VCAS G1 GND     rppd w=20u l=0.5u

* ---- base clamp ------------------------------------------------------------------------------
* Diode-connected npn13G2, collector and base on EMIT, emitter on B. A negative zap on RFIN pulls B
* down through Cdc; the clamp takes the displacement current (6.7 mA for about 0.1 ns at the zap's
* first edge, a few mA after it) and holds Q1's reverse Vbe to 1.12 V, where it reached 5.6 V.
* In operation it is reverse biased by Q1's Vbe and adds about 2 fF of junction to B. Nx=1: Nx=2
* and Nx=4 lower the peak only to 1.02 and 0.94 V, for 0.01 and 0.025 dB more loss of S21.
XQclamp EMIT EMIT B GND npn13G2 Nx=1
.ends iguma_stage
