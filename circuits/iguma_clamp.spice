* ----------------------------------------------------------------------------------------------
* iguma_clamp.spice: RC-triggered rail clamp
* ----------------------------------------------------------------------------------------------
.subckt iguma_clamp VDD GND TRIG

* ---- detector ----------------------------------------------------------------------------------
* C, 44 um square of MIM (about 2.9 pF), from VDD to det, and R, 30 rppd segments of 46.4 um in
* series (about 730 kohm), from det to GND under C. det sits at GND in operation, so the operating
* point has the clamp off from any start, and a zap lifts det with the rail; TRIG holds while det
* decays through R to inverter 1's switching point.
XR1   GND  r1   GND      rppd w=0.5u l=46.4u
XR2   r1   r2   GND      rppd w=0.5u l=46.4u
XR3   r2   r3   GND      rppd w=0.5u l=46.4u
XR4   r3   r4   GND      rppd w=0.5u l=46.4u
XR5   r4   r5   GND      rppd w=0.5u l=46.4u
XR6   r5   r6   GND      rppd w=0.5u l=46.4u
XR7   r6   r7   GND      rppd w=0.5u l=46.4u
XR8   r7   r8   GND      rppd w=0.5u l=46.4u
XR9   r8   r9   GND      rppd w=0.5u l=46.4u
XR10  r9   r10  GND      rppd w=0.5u l=46.4u
XR11  r10  r11  GND      rppd w=0.5u l=46.4u
XR12  r11  r12  GND      rppd w=0.5u l=46.4u
XR13  r12  r13  GND      rppd w=0.5u l=46.4u
XR14  r13  r14  GND      rppd w=0.5u l=46.4u
XR15  r14  r15  GND      rppd w=0.5u l=46.4u
XR16  r15  r16  GND      rppd w=0.5u l=46.4u
XR17  r16  r17  GND      rppd w=0.5u l=46.4u
XR18  r17  r18  GND      rppd w=0.5u l=46.4u
XR19  r18  r19  GND      rppd w=0.5u l=46.4u
XR20  r19  r20  GND      rppd w=0.5u l=46.4u
XR21  r20  r21  GND      rppd w=0.5u l=46.4u
XR22  r21  r22  GND      rppd w=0.5u l=46.4u
XR23  r22  r23  GND      rppd w=0.5u l=46.4u
XR24  r23  r24  GND      rppd w=0.5u l=46.4u
XR25  r24  r25  GND      rppd w=0.5u l=46.4u
XR26  r25  r26  GND      rppd w=0.5u l=46.4u
XR27  r26  r27  GND      rppd w=0.5u l=46.4u
XR28  r27  r28  GND      rppd w=0.5u l=46.4u
XR29  r28  r29  GND      rppd w=0.5u l=46.4u
XR30  r29  det  GND      rppd w=0.5u l=46.4u
XC   VDD  det          cap_cmim w=44u l=44u

* ---- inverter chain ----------------------------------------------------------------------------
* Two inverters. N1 is thick oxide: det reaches 0.28 V on a 10 us supply ramp (ss_hot), where N1
* is far below its threshold, so P1, a weak thin-oxide pull-up with its gate at GND, lifts n1 with
* the rail from 0.3 V of supply on, before the thick-oxide P3 can turn on. With a thin-oxide N1, det
* at half the rail early in the ramp held n1 low and TRIG rose to 0.6 V. In a zap N1 (16 um)
* outruns P1 (about 3 uA at 1.2 V) until det falls near N1's threshold, which holds TRIG 1.3 us at
* ss_cold and ff_cold, the shortest holds.
XN1  n1   det  GND GND sg13_hv_nmos w=16u l=0.45u ng=8
XP1  n1   GND  VDD VDD sg13_lv_pmos w=0.5u l=5u
XN3  TRIG n1   GND GND sg13_lv_nmos w=8u l=0.13u ng=4
XP3  TRIG n1   VDD VDD sg13_hv_pmos w=128u l=0.45u ng=8

* Holds n1 low through the first nanosecond of a zap, against P3's gate coupling, so that P3
* drives TRIG at once: without it the rail peaks 0.25 V higher at ss_cold. At 22 um it slowed n1 on
* the ramp, and TRIG rose to 0.37 V at ss_hot.
XCn1 GND  n1           cap_cmim w=15u l=15u

* ---- big device --------------------------------------------------------------------------------
* 2800 um in two rows of 140 fingers of 10 um. Its gate can rise no higher than the rail, about
* 0.58 mA/um at 1.5 V and ss 85 C; 2800 um holds the rail near 1.3 V for the 1.33 A peak at
* ss_hot, which leaves 0.2 V for the rail runs outside the cell. Junction areas as drawn: 70 inner
* drain strips and 69 inner and two end source strips of 10 um a row.
XMa  VDD  TRIG GND GND sg13_lv_nmos w=1400u l=0.13u ng=140
+    ad=266p pd=1453.2u as=269p ps=1473.8u
XMb  VDD  TRIG GND GND sg13_lv_nmos w=1400u l=0.13u ng=140
+    ad=266p pd=1453.2u as=269p ps=1473.8u
.ends iguma_clamp
