* iguma_core: the drawn core of Iguma, the four blocks with the supply and cascode decoupling.
* Hand-written. Ports: IN (from Lg), EMIT (to the emitter downbonds), T1 and T2 (the tank coils
* L1 and L2 run from VDD to these), RFOUT (output pad), EN, IREF, VDD (on-chip supply, after
* the VDD bond wire), GND (the core's ground, to the ground downbonds).
.include iguma_stage.spice
.include iguma_input.spice
.include iguma_load.spice
.include iguma_bias.spice
.subckt iguma_core IN EMIT T1 T2 RFOUT EN IREF VDD GND
Xin IN B EMIT GND iguma_input
Xst B EMIT T1 VCAS QC GND iguma_stage
Xld T1 T2 RFOUT VDD GND iguma_load
Xbi IREF EN B VCAS VDD GND iguma_bias
* Supply decoupling: 4 x 8 pF MIM (73 um square each), 32 pF in all. It closes the tanks' RF
* current locally; with the 1 nH VDD wire it resonates near 0.9 GHz, far below the band.
XCd1 VDD GND cap_cmim w=73u l=73u
XCd2 VDD GND cap_cmim w=73u l=73u
XCd3 VDD DMP cap_cmim w=73u l=73u
XCd4 VDD DMP cap_cmim w=73u l=73u
XRdmp DMP GND GND rsil w=4u l=4u
* VCAS decoupling: 2.4 pF MIM (40 um square) beside M1, returned to EMIT, Q1's emitter, so that
* the cascode gate is an RF ground in the stage's own frame. Returned to the core's ground it
* rode the ground bounce of the output tap's and supply's currents in the ground downbonds into
* M1's gate, then through QC and Q1's Cbc into the base: K 0.35 at 12 GHz (DR-2, design notes).
XCv VCAS EMIT cap_cmim w=40u l=40u
.ends iguma_core
