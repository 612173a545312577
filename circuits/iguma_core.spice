* ----------------------------------------------------------------------------------------------
* iguma_core.spice: the drawn core, five blocks and decoupling
* ----------------------------------------------------------------------------------------------
* layout/iguma_core.py draws this cell; QC is a port of the stage, and SG1 and SG2 (the bypass
* switch's series gates) of the bypass block, so that the nets that benches read keep one name in
* the schematic and the extracted netlist.
.include iguma_stage.spice
.include iguma_input.spice
.include iguma_load.spice
.include iguma_bias.spice
.include iguma_bypass.spice

.subckt iguma_core IN EMIT T1 T2 RFOUT EN IREF BYP TRIG VDD GND
Xin    IN B EMIT GND                iguma_input
Xst    B EMIT T1 VCAS QC GND        iguma_stage
Xld    T1 T2 RFOUT VDD GND          iguma_load
Xbi    IREF EN BYP BYPB B VCAS VDD GND  iguma_bias
Xby    IN T1 BYP BYPB TRIG SG1 SG2 GND  iguma_bypass

* ---- supply decoupling -----------------------------------------------------------------------
* 32 pF in four 73 um MIMs. Two return through Rdmp (rsil, about 9 ohm): the 1 nH VDD wire
* against the whole 32 pF rang near 0.9 GHz with little loss and passed a cellular-band blocker
* at unity gain. The two direct MIMs (16 pF, 1.8 ohm at 5.5 GHz) still close the tanks' RF
* current locally.
XCd1   VDD GND   cap_cmim w=73u l=73u
XCd2   VDD GND   cap_cmim w=73u l=73u
XCd3   VDD DMP   cap_cmim w=73u l=73u
XCd4   VDD DMP   cap_cmim w=73u l=73u
XRdmp  DMP GND GND  rsil w=4u l=4u

* ---- cascode gate decoupling -----------------------------------------------------------------
* 2.4 pF returned to EMIT, not to the core's ground: the ground bounce of the tap and supply
* currents in the ground downbonds reached M1's gate and, through QC and Q1's Cbc, the base
* (K 0.35 at 12 GHz, design notes 5).
XCv    VCAS EMIT  cap_cmim w=40u l=40u
.ends iguma_core
