==================
Iguma design notes
==================

Each design failure met while building Iguma, with its cause and its fix, in the order met.
Figures are from ``signoff sim signoff/iguma.toml BENCH --corner CORNER`` (tt unless named), on
the schematic with estimated wire loads for notes 1 to 11 and on the extracted core from note 12
on; the crossing corners are those of crossings/iguma_crossings.toml. A 'seen' figure comes from
the working tree just before the commit named in the note's 'Fixed in' line, which first holds
the fix; the fix's figures are from that state too. The final figures of every row are in
README.md with the run that made them.

1. The architecture's base-emitter MIM (Cex) cut the input's real part to a quarter
-----------------------------------------------------------------------------------
- Seen: first whole-circuit sparam at tt, S11 -4.4 dB at 5.5 GHz, Zin(RFIN) 12.6 + j3.3 ohm.
- Cause: Re(Zin) = gm Le / Cbe only counts the capacitance across which gm acts; Cex (0.6 pF) adds
  to Cin without adding gm, and Q1's extrinsic base-collector capacitances (Nx 5 units at 0.1 mA
  per Nx, about 11 fF a unit) shunt the input as well. A stage-alone bench gave Re(Zin) 33.6 ohm
  with Le 0.19 nH and no Cex, and about half that with it.
- Fix: Cex removed; Cin is Q1's own (about 0.59 pF), resonated by Lg 1.15 nH and Le 0.19 nH through a
  6 pF Cdc. Re(Zin) is then about 34 ohm (S11 -13.7 dB at tt), well inside the -7 dB row, and the
  input Q about 0.6. The architecture's Cex and its Cin near 1 pF do not hold for this stage.
- Fixed in: a14f55f.

2. The cascode gate resistor closed a feedback loop: K fell to 0.29
-------------------------------------------------------------------
- Seen: with Rg = 100 ohm between VCAS and M1's gate, Re(Zin) stayed near 13 ohm even with Cex gone,
  and K fell to 0.29 at 3.6 GHz (mu -0.34).
- Cause: through 100 ohm M1's gate is no RF ground; T1's swing couples through M1's Cgd to the gate,
  the source QC follows, and Q1's Cbc carries it to the base. Below tank 1's resonance T1 is
  inductive, and the loop shows the input a negative resistance: the classic cascode instability.
- Fix: Rg 12 ohm (rppd 20 um wide) and the VCAS decoupling MIM (2.4 pF) placed in the core beside M1.
  K is at least 2.5 at every corner, and the kick bench rings down by more than 60 dB.
- Fixed in: a14f55f.

3. mu at 1.0001 below the band
------------------------------
- Seen: first whole ``signoff run``: mu_min 1.0001 at 0.1 GHz, ff_cold; met, but by rounding.
- Cause: with S21 near zero, mu tends to 1 / abs(S22), and below the band the output tap (Ct1 in series,
  Ct2 to ground) leaves RFOUT almost open and lossless, so abs(S22) was 0.9999.
- Fix: Ro, an rppd shunt from RFOUT to the core's ground: a DC path for the output pad and loss out
  of band. 2 kohm first (mu_min 1.016 at tt); after note 5 the output was nearly lossless near
  11 GHz too (mu 1.015 at ss_cold), and Ro became about 490 ohm: mu_min 1.06 or more at every
  corner, for 0.45 dB of gain in band.
- Fixed in: e59fdbc (both steps, 2 kohm then about 490 ohm).

4. The cascode-gate feed failed the kick row without ringing
------------------------------------------------------------
- Seen: kick at tt, ring_db -3.7 dB on VCAS with the placeholder's 5 kohm VCAS feed.
- Cause: not an oscillation: the 20 fC kick discharges the 2.4 pF VCAS MIM and the 5 kohm feed
  restores it with a 12 ns time constant, still 66 % of the peak 5 ns later.
- Fix: VCAS fed through about 190 ohm (0.5 ns), still a low-pass at 350 MHz against supply ripple;
  ring_db -67 dB worst over the corners.
- Fixed in: e59fdbc.

5. Every bench had the core's ground tied to the reference: K 0.35 at 12 GHz once it was not
--------------------------------------------------------------------------------------------
- Seen: the ground downbonds carried no current at all in an AC run (i(l.xdut.lg1) = 0), and the
  core's ground read exactly 0 V. With that mended, sparam at tt gave K 0.35 and mu 0.975 near
  12 GHz, at every corner.
- Cause: ngspice takes every node named GND as the reference node 0, inside subcircuits too, so the
  core's GND port (the architecture's name) was merged with the package ground and the downbonds
  Lgnd were shorted out: the very case of DR-2. With a real Lgnd, the output tap's and the supply
  decoupling's currents bounce the core's ground; the VCAS decoupling returned there carried the
  bounce into M1's gate, through QC and Q1's Cbc to the base, and with abs(S22) near 1 out of band the
  loop took K below 1.
- Fix: the sign-off configuration sets ``no_auto_gnd`` (benches name the reference 0), and the kick
  bench's row core_ground requires the core's ground to move during a kick (24.6 mV at tt), so a
  merged ground fails. The VCAS decoupling now returns to EMIT, Q1's emitter, so the cascode gate
  is quiet in the stage's own frame: K at least 1.4 and mu at least 1.06 at every corner (with note
  3's Ro). Lg grew from 1.15 to 1.45 nH to re-centre the input (S11 at most -8.7 dB over corners).
- Fixed in: e59fdbc.

6. A plain diode-connected replica lost Q1's base current from the reference
----------------------------------------------------------------------------
- Seen: the bias block's first cut (replica Q2 diode-connected through 55 Rb, Rb to Q1's base) put
  Q1 at 46.6 to 52.5 times IREF over the corners, against 55 (Ic within 5 % is the budget).
- Cause: in a diode-connected replica, Q1's base current, 5.5 mA / beta, comes out of the 100 uA
  too: about 2 % of it at ff_cold (beta near 3100) and 16 % at ss_hot (beta near 290). The 55 Rb
  base resistor cancels the base current's voltage drop in Rb, not the current.
- Fix: the replica's base is driven from its collector through a small nmos follower loop (M3
  senses the IREF pin, a 1:1 pmos mirror drives node X, which feeds Q2's base through 55 Rb and
  Q1's through Rb), so Q2 carries the whole reference: Q1 at 54.2 to 54.8 times IREF over the
  corners. The loop is compensated by a 1.35 pF MIM (phase margin 85-90 degrees in an open-loop
  run of the block) and has its own kick row, bias_loop (-106 dB at ss_cold). The IREF pin now
  sits at 0.49-0.72 V rather than one Vbe, which leaves the reference source its headroom.
- Fixed in: 549f794.

7. Q1's base-collector voltage above DR-10's +0.4 V at ss_cold
--------------------------------------------------------------
- Seen: enable at ss_cold, vbc_q1_v 0.436 V with M1 256 um / 0.13 um and VCAS at vdd.
- Cause: at ss -40 C and 1.14 V, M1's Vgs at 5.5 mA is 0.71 V at the minimum length, leaving Q1
  0.43 V of Vce against a Vbe of 0.86 V.
- Fix: M1's length 0.25 um. The kit's nmos has a reverse short-channel effect, and its Vgs is
  63 mV lower there than at 0.13 um; vbc_q1_v 0.373 V at ss_cold, for 0.2 dB of S21. Doubling the
  width at 0.13 um instead (512 um) reached 0.386 V but detuned tank 1 with its drain capacitance.
- Fixed in: 549f794.

8. The input's real part sat near 25 ohm after the ground was made real
-----------------------------------------------------------------------
- Seen: after note 5 and the bias block, S11 -7.85 dB at ss_hot (limit -7): Re(Zin) 23-26 ohm.
- Cause: Re(Zin) is about wT Le; with the VCAS decoupling now on the emitter node and the heavier
  input, Le of 0.19 nH no longer reached 50 ohm.
- Fix: emitter downbonds 0.55 mm instead of 0.5 mm: Le 0.217 nH, still inside DR-5's 0.15-0.22 nH;
  S11 at most -8.65 dB over the corners for 0.3 dB of S21.
- Fixed in: 549f794.

9. The pads and the DC block's plate took S11 past -7 dB at ss_hot with short emitter wires
-------------------------------------------------------------------------------------------
- Seen: with an estimated 40 fF at each RF pad and the 63 um DC block's bottom plate (36.5 fF)
  on B, S11 -7.59 dB at ss_hot and -6.67 dB at ss_hot with the emitter wires 20 % short;
  Re(Zin) 20.6 ohm and the input resonance near 5.05 GHz.
- Cause: the extra capacitance lowered the input resonance, and at ss_hot Re(Zin) is low enough
  that S11 -7 dB allows only about 14 ohm of reactance across the band.
- Fix: Cdc 3 pF (45 um) with its bottom plate on IN, half the plate capacitance and off the
  Miller node; Lg re-centred; emitter wires 0.63 mm (Le 0.262 nH). Schematic: -7.90 dB at ss_hot
  with short wires. Flipping the 63 um plate alone changed nothing (-7.48 dB against -7.59 dB).
- Fixed in: 7e7135d.

10. The output pad detuned the tap: S22 -9.57 dB at ss_cold
-----------------------------------------------------------
- Seen: with the output pad's 40 fF and M1's finger-sidewall and plate loads on T1, T2 and RFOUT
  (23 fF, 2 fF, 6 fF), S22 -9.57 dB at ss_cold and -9.93 dB at ss_hot; Zout 33-37 ohm with
  -20 to -28 ohm of reactance below 5.3 GHz.
- Cause: the pad sits in parallel with Ct2 and made the output capacitive; shrinking C1 moved
  tank 1 the wrong way (S22 -8.02 dB with C1 5 um).
- Fix: Ct2 from 15.1 um to 13 um square, the pad's share taken out of it: S22 at most -11.4 dB on
  the schematic, and mu rose to at least 1.073.
- Fixed in: 7e7135d.

11. The supply wire rang with the decoupling at 0.9 GHz: S21 -1.3 dB there
--------------------------------------------------------------------------
- Seen: S21 -1.27 dB at 0.9 GHz at tt with S11 near -1 dB: a blocker in the cellular bands
  passed at unity gain.
- Cause: the 1 nH VDD wire against the 32 pF decoupling, a resonance with almost no loss.
- Fix: two of the four decoupling MIMs return through an rsil resistor of about 9 ohm. With three
  of four damped, S21 fell by 0.5 dB in band, since 8 pF alone no longer closes the tanks'
  current; two of four cost about 0.15 dB and give S21 -6.5 dB at 0.9 GHz at tt (-4.2 dB at
  ff_cold).
- Fixed in: 7e7135d.

12. The extracted load tilted the passband low
----------------------------------------------
- Seen: first sparam on the extracted core, S21 ripple 0.92 dB at ss_hot with the passband's
  peak near 5.1 GHz; the input resonance moved up to about 5.7 GHz at tt, and S11 -7.32 dB at
  ff_cold.
- Cause: the drawn wiring differs from the schematic's estimates: more capacitance on tank 1
  (QC to T1, M1's drain), less on the input nodes.
- Fix: C1 from 7 um to 5.5 um square; the input then needed Lg 1.6 nH for ff_cold, which took
  ss_hot with short emitter wires to -6.73 dB (Lg 1.7 nH: -6.50 dB). On the extracted core
  Re(Zin) follows Le at about 35 ohm/nH (18.7, 22.9 and 26.0 ohm at Le 0.6, 1.0 and 1.4 times
  0.262 nH, ss_hot), so the emitter wires became 0.72 mm (Le 0.315 nH) with Lg 1.75 nH: S11 at
  most -7.94 dB over the corners, -7.14 dB at ss_hot with wires 20 % short and -7.03 dB at
  ff_cold with wires 20 % long, for about 0.4 dB of S21.
- Fixed in: 7e7135d.

13. Corner gaps in the stage's substrate ring passed the kit's deck but not the wide-metal rule
-----------------------------------------------------------------------------------------------
- Seen: layout/rules.py on the stage alone: four M1.e violations, 0.21 um between the Metal1 of
  the ring's side ptap1 cells and the top and bottom ones, both wider than 0.3 um over 1.6 um.
- Cause: four ptap1 PCells butted at the corners leave their Metal1 0.21 um apart; the kit's
  deck checks M1.e with shielding, and the wide part of each line hides the gap.
- Fix: a Metal1 patch over each corner; the kit's deck and the own rules both give zero.
- Fixed in: 7e7135d.

14. The schematic's coupling-capacitor fault stopped moving any figure
----------------------------------------------------------------------
- Seen: ``signoff run signoff/iguma.toml --only faults`` with the planted patch that removes Cc
  from circuits/iguma_load.spice: no item of spec:s21_min went from pass to fail.
- Cause: once the core is drawn, the rows simulate the extracted layout, which still held Cc.
- Fix: the planted slip is now in the layout. The first choice, the via stack joining Cc's bottom
  plate to tank 2 left out, took S21 to -29.7 dB at tt, but at ff_hot the faulted circuit's
  operating point failed (the open plate is a node held only by the extraction's 1e15 ohm
  tie-off), and a run that fails is no catch. The slip is now Cc typed into the load's size
  table as 1.8 um for 10.8 um (tests/faults/coupling_cap_mistyped.patch): S21 in band -18.8 to
  -15.2 dB, and every corner simulates.
- Fixed in: a99ae0f.

15. A free fit of Q1 traded re against gm, then self-heating skewed the cubics
------------------------------------------------------------------------------
- Seen: the first fit of Q1's de-embedded Y (1-12 GHz, tt) with rb, re and gm all free gave
  re 1.42 ohm and gm 248 mS, above Ic/Vt (216 mS), at 0.8 % rms misfit. With gm tied to the DC
  sweep's first derivative it gave re 2.63 ohm, gm 355 mS and a collector cubic of 2498 A/V^3
  against about 54 A/V^3 for an exponential.
- Cause: the Y-parameters alone cannot separate re from gm. The DC sweep carried npn13G2's
  self-heating, whose thermal feedback raises the DC slope above the isothermal one that the
  tones see; forcing the two to agree pushed re up and the cubics with it.
- Fix: the DC sweep runs Q1 with ``selft=0`` and reads the curve at the operating current, so
  the cubics are isothermal. re comes from the curvature of ln Ic against vb - re ie over
  -40 to +30 mV (0.69 ohm, n Vt 26.5 mV at tt), and the Y fit then sets rb and the
  capacitances with gm and gpi from DC: gm 211.5 mS, collector cubic 50.2 A/V^3, 0.83 % rms.
  Self-heating at the 20 MHz beat stays out of the model; the transistor two-tone of
  ``make sweeps`` shows what it costs.
- Fixed in: 16ed04f.

16. The model LNA found a second operating point: QC at 2.67 V
--------------------------------------------------------------
- Seen: the first model LNA at tt, S21 16.6-17.3 dB against 14.4 dB for the transistors, and
  ``v(xdut.xcore.qc)`` 2.665 V; a .nodeset at the transistors' operating point did not help.
- Cause: M1's drain current was a plain cubic of vgs with positive gm2 and gm3 (0.177 A/V^2,
  0.072 A/V^3): its slope turns negative from u = -1.48 to -0.15 V, so the cubic meets Q1's
  current a second time far from the bias point, and gmin stepping walked there.
- Fix: the cubic takes a limited gate voltage, ulim tanh(u / ulim) with ulim 0.1 V, and its
  third-order coefficient is raised by gm1 / (3 ulim^2), so the series in u keeps gm1, gm2 and
  gm3 while the current stays monotonic. The model LNA's operating point is now within 1 mV of
  the transistors' at B and QC, and S21 at 5.5 GHz within 0.05 dB. The bench fails if the two
  operating points differ by more than 10 mV.
- Fixed in: 16ed04f.

17. Taking M1 out of the core moved its bias
--------------------------------------------
- Seen: with M1 removed for the de-embedding and its current kept by an ideal source from T1 to
  QC, QC settled at 1.105 V against 0.611 V, and Q1's Y changed with it.
- Cause: the ideal source fixes M1's current but not QC's voltage, which Q1's output
  conductance then sets.
- Fix: QC is held at its voltage by a source through a 1 H choke, open at the fit's frequencies.
  Q1's Y from the core less Q1 (its base and collector currents kept by sources) needs no such
  hold. The M1 fit also needed rg, cgb and a delay of gm (2.2 ps) to reach 0.2 % rms from 4 %.
- Fixed in: 16ed04f.

18. Two-tone IM3 moved 3 dB with the time step
----------------------------------------------
- Seen: the model LNA at tt and -30 dBm per tone: IM3 at 2f1 - f2 -71.4 dBm with gear steps of
  2.5 ps, -74.4 dBm at 5 ps and -74.7 dBm at 4 ps.
- Cause: IM3 sits 56 dB under the tones at -30 dBm, and 75 dB at -40 dBm; gear's truncation
  errors at 4-5 ps reach that level.
- Fix: trapezoidal steps of 2.5 ps at reltol 1e-5. Against trapezoidal reltol 1e-6 and gear at
  1.25 ps, IIP3 agrees within 0.2 dB at -30 and -40 dBm, in 60 s a power. The powers -40, -35
  and -30 dBm are where the IIP3 read at each power stays within 0.5 dB; at -20 dBm it falls to
  -4.3 dBm as fifth-order terms arrive.
- Fixed in: 16ed04f.

19. The emitter tied to the core's ground does not move IIP3 past its limit
---------------------------------------------------------------------------
- Seen: the planted slip (EMIT wired to the core's ground net in circuits/iguma.spice,
  ``signoff run signoff/iguma.toml --only faults`` at 16ed04f) gave the model's IIP3 -4.3 to
  -5.6 dBm over the corners against -0.8 to -2.8 dBm without it: spec:iip3 (at least -12 dBm)
  cannot fail. S21 rose 2.4-4 dB and S11 went to about -2 dB.
- Cause: the architecture's estimate, IIP3 about 8 (w0 Ic Le)^2 / Rs, holds only while the input
  stays matched. With Le gone (0.315 nH to the ground wires' share of about 0.1 nH), the input's
  real part collapses, most of the source's power is reflected, and the voltage across Q1's
  base-emitter rises far less than the lost degeneration suggests. Wiring EMIT straight to the
  package ground (no inductance at all) gave -6.2 dBm at tt on the same model.
- Fix: none in the design, which is not weakened to catch a fault. The fault stays in CI against
  spec:iip3 as a listed miss (signoff/pending), and the same patch is planted a second time against
  spec:s11_max, which it fails at every corner (S11 -2.3 to +0.8 dB). With the model of note 20
  (1b8a8a9, the patch applied to a clone, ``signoff sim signoff/iguma.toml model``) the slip gives
  -4.31 to -8.53 dBm (ff_hot) against -2.26 to -5.05 dBm without it.
- Fixed in: not fixed; listed at 1b8a8a9.

20. The model's IIP3 stood up to 5.2 dB above the transistors'
--------------------------------------------------------------
- Seen: the first ``make sweeps`` (16ed04f): model IIP3 -1.93, -2.30, -2.76, -0.78 and -1.00 dBm
  at tt, ss_cold, ss_hot, ff_cold and ff_hot against the transistors' -4.17, -2.84, -4.40, -4.15
  and -6.18 dBm; the model was optimistic by 0.5 to 5.2 dB, outside the 1 dB of the record at four
  corners. The transistors' IM3 also rose 3.05-3.38 dB per dB against about 3.0 for the model.
- Cause: M1's drain current was a cubic of vgs alone with a linear gds, while T1 swings 0.14 V
  per tone at -30 dBm (model LNA at tt), against 52 mV at RFOUT. A two-way DC sweep at tt (base and T1) gives d2Id/dvgs dvds
  14 mA/V^2, d3Id/dvds^3 / 6 1.2 mA/V^3 and cross terms of 0.03 A/V^3. Self-heating is not the
  cause: the transistors with Q1 at ``selft=0`` moved by at most 0.2 dB (-3.54 against -3.71 dBm
  at -40 dBm per tone). On the first model at tt, dropping Q1's base-current cubic raised IIP3
  by 2.3 dB and dropping M1's vgs cubic by 2-3 dB, while a linear Cpi (tf 0) moved it by 0.1 dB.
- Fix, in part: M1's drain current is a cubic of vgs and vds with its cross terms, fitted from a
  second DC sweep that moves T1 by +-0.25 V against the supply. At tt the model then read -3.30
  and -4.08 dBm at -40 and -30 dBm per tone against the transistors' -3.71 and -4.72 dBm. The IM3
  slope of both stays above 3 (3.1-3.3) at 25-35 dB under the intercept, so the model bench holds
  it to 3 within 0.3 and places its tones by a probe at -40 dBm. ``make sweeps`` at 1b8a8a9 then
  gave the model 0.98 to 1.97 dB above the transistors (within 1 dB at ss_hot only); at the
  lowest power the lower IM3 side is 0.96-1.28 dB apart and the upper side 0.56-1.03 dB.
- A third step was tried and not kept: Cdb and Cgd of M1 given a slope against their voltages
  (-20 to +20 fF/V) moved the model's IIP3 at tt by at most 0.2 dB. Self-heating, the diffusion
  charge and Cmu's slope were each ruled out above. The remaining dB, larger on the lower IM3
  side, is not explained; the record lists it as a miss.
- Fixed in: 1b8a8a9, in part. The agreement over the five corners is in doc/sweeps.rst.

21. The drawn RF pads detuned both ports: S21 at 5.5 GHz fell 0.40 dB
---------------------------------------------------------------------
- Seen: with iguma_pad at RFIN and RFOUT in place of the 40 fF estimates, ``signoff sim
  signoff/iguma.toml sparam --corner tt`` gave S21 at 5.5 GHz 14.05 dB against 14.45 dB, S11 at
  most -8.62 dB and an output impedance near 44 - j19 ohm at 5.5 GHz.
- Cause: each extracted pad holds about 141 fF at 5.5 GHz (pad_c, signoff/iguma_pad.toml), 86 fF of
  pad and wiring and 55 fF of the two diodes, where the architecture expected about 100 fF.
- Fix, in part: Ct2 went from 13 to 8.5 um, so that Ct2 and the output pad together keep the tap's
  ratio, and Lg from 1.75 to 2.0 nH, which centres the input's reactance on the band: at tt it
  runs from -11 to +13 ohm across 5.15-5.85 GHz, and ff_cold's S11 is -7.52 dB where 1.9 nH gave
  -6.97 dB. S21 at 5.5 GHz is 14.10 dB at tt, 0.35 dB under the figure without pads against a
  budget of 0.2 dB; NF at 5.5 GHz rose 0.09 dB. Ct2 at 8 um left a Metal3 notch of its link under
  0.21 um (M3.b) and failed the wide-metal spacing rule; 8.5 um is clean. Emitter wires 10 % longer raised the input's real
  part by only 0.5 ohm and cost 0.28 dB of S21, and were not kept. The budget was a listed miss
  (signoff/pending, pad_s21_budget) until the retune of note 37.
- Fixed in: the commit that adds the pad cells, in part.

22. The kit's antenna diodes are no clamps and stalled the enable transient at 85 C
-----------------------------------------------------------------------------------
- Seen: with iguma_pad_in at EN and IREF (secondary stage of rppd, dantenna and dpantenna), the
  enable bench at ss_hot and ff_hot had not finished after 12 minutes, where it takes about 2.5;
  ngspice reported a NaN in the npn13G2 temperature limiter. Without the dantenna both corners
  ran, and with the two diodes replaced by the drain junctions of a gate-tied sg13_lv_nmos (to the
  core's ground) and sg13_lv_pmos (to VDD) the bench met settle and power at both corners.
- Cause: the dantenna's model has a 0.7 us transit time and, like the dpantenna's, a series
  resistance of about 2e5 ohm um2, 43-55 kohm for a 2 x 2 um diode. Such a diode carries no
  zap current; the models are written for the reverse direction only.
- Fix, for the control pad: the secondary clamps are a gate-tied sg13_lv_nmos (CORE to GND) and
  sg13_lv_pmos (CORE to VDD), each 10 um in eight fingers at 0.13 um. In one-device DC runs at
  25 mA they hold CORE 0.95-1.06 V past its rail from ff at 85 C to ss at -40 C; 20 um gains at
  most 30 mV, and four fingers at the same width lose about 25 mV. Together they add about 11 fF,
  and at ff_hot about 40 nA of leakage each, which raises off_ua there from 0.093 to 0.17 uA. With
  both control pads extracted in the package the enable bench met settle and power at all five
  corners (settle at most 0.223 us, ss_cold). layout/pad_netlist.py recognises the MOS devices
  by their gates.
- Fix, for the base: the diode from EMIT to B is a diode-connected npn13G2 (Nx 1, collector and
  base on EMIT, emitter on B), drawn in the stage west of the B strap. The HBM record at a06c0e2
  (before the control pads) gives Q1 a reverse Vbe of at most 1.12 V on RFIN at -2 kV (5.6 V
  before) and 0.80 V on RFIN at +2 kV with VDD grounded (3.06 V before, in the zap's tail). With
  Nx 2 and 4 put into the extracted netlist in its place, the peak was 1.02 and 0.94 V for 0.01
  and 0.025 dB more loss of S21 at tt, so Nx 1 was kept; it costs about 0.02 dB of S21 and at
  most 0.005 dB of NF at tt, ss_hot and ff_cold.
- Fixed in: aa5f0f3 for the control pad, a06c0e2 for the base.

23. No second slip moves the model's IIP3 under -12 dBm
-------------------------------------------------------
- Seen: nine slips were planted in clones, at a250491 for the first seven and at 28d20c4 (with the
  control pads and the base clamp) for the last two, each judged by ``signoff sim
  signoff/iguma.toml model --corner ff_hot --samples 0``, the corner with the least margin
  (-5.72 dBm in the CI run at b0e9086), and at tt and ss_cold where named:

  - the replica Q2 typed Nx=2 in its schematic and layout, which puts Q1 at about 3.7 mA: the
    bench refused the corner because IM3 rose 3.40 dB per dB, and its lowest pair of tones gave
    about -2.6 dBm, above the figure without the slip;
  - the input pad's rails swapped in the package, so that its diodevss conducts from the core
    rail into RFIN: the bench refused the corner, because the model's operating point at B
    differed from the transistors' (0.6636 V against 0.6452 V);
  - tank 1's coil typed Q 120 for 12: -7.42 dBm;
  - Cc typed 1.8 um for 10.8 um (the slip planted against s21_min): -5.78 dBm, with S21 at
    -18.3 dB;
  - the cascode gate's feed Rc taken from the bias node X instead of VDD, in the schematic and
    the layout, which leaves VCAS near 0.85 V and Q1 near saturation: -2.40 dBm at tt and
    -2.50 dBm at ss_cold, while ff_hot's DC sweep stopped on a time step too small;
  - Rd drawn 52 um long for 5.2 um: the resistor ran into the supply wiring, and the core could
    not be extracted (VDD shorted to GND);
  - the VCAS MIM typed 4 um for 40 um: the stage's operating point failed (time step too small);
  - the cascode's gate resistor Rg drawn as rhigh for rppd, about five times the 12 ohm: K fell to
    0.88 and S11 to -3.4 dB at ss_cold, while IIP3 rose to -2.09 dBm at tt and +2.20 dBm at
    ss_cold and stayed at -5.69 dBm at ff_hot;
  - the bondpad PCell left at its default stack from Metal3, about 50 fF more on each RF pad:
    -3.79 dBm at tt and -2.39 dBm at ss_cold (ff_hot gave no value, the clamp's trap of note 24).

- Cause: IIP3 is set at the input, by Q1's exponential under Le's feedback with the input
  matched. A slip that shortens Le or detunes the match also reflects the source's power, so the
  voltage across Q1's base-emitter junction rises far less than the lost degeneration suggests
  (note 19). The load and the cascode do not set it: with Cc at 5 fF and T1 unloaded by tank 2,
  IIP3 stayed where it was, and Q1 near saturation raised it. Less current in Q1 raised it too.
  A slip that moves the package's DC state away from the core's, in which the stage is fitted,
  is refused by the bench's operating-point check, and a run that gives no value is no catch.
- Fix: none. The design is not weakened so that a fault is caught; signoff/pending keeps
  iip3_fault with these attempts, and the emitter-tie slip stays a listed miss.
- Fixed in: not fixed.

24. The base clamp's self-heating stopped the model bench's DC sweep at ff_hot
------------------------------------------------------------------------------
- Seen: the clean-clone CI run at 6a809da, the first with the base clamp, gave no iip3 and no
  model_s21 at ff_hot: the model bench's two-way DC sweep (stage_dc.sp, base and T1 moved)
  stopped with "Transient op failed, timestep too small" after the kit's npn13G2 reported a NaN
  in its temperature limiter. The other four corners and every other bench ran.
- Cause: the clamp is reverse biased by Q1's Vbe and carries no current, and the kit's npn13G2
  self-heating stalls at zero current (the same trap as an enable transient that starts with the
  stage off). The sweep already held Q1 isothermal; the clamp kept its thermal node. The same
  deck run by hand in that run's folder finished in 4 s with ``selft=0`` on the clamp alone.
- Fix: the model bench's isothermal core (``netlist.isothermal``) sets ``selft=0`` on the base
  clamp as on Q1. A clamp with no current has no heat to model, so no figure moves: iip3 at
  ff_hot is -5.62 dBm and model_s21 0.013 dB (``signoff sim signoff/iguma.toml model --corner
  ff_hot``).
- Fixed in: the commit that follows 6a809da.

25. The control pad's trigger pull-down, first sized at 20-50 um, saturated under Rs's current
----------------------------------------------------------------------------------------------
- Seen: DC runs of the control pad's schematic with TRIG and VDD at 1.2 V, the least gate drive
  that the clamped rail gives, and 25 mA forced into CORE (one-off decks, not kept): with a 50 um
  TRIG-gated sg13_lv_nmos CORE stood at 2.12 V over GND at ss and 85 C and 1.93 V at tt, hardly
  under the 2.17-2.26 V of the pad without it. 70 um still gave 1.44 V at ss and 85 C, and 80 um
  0.52 V. With TRIG at 1.5 V, 50 um gave 0.64 V.
- Cause: the 20-50 um estimate took the rail clamp's 0.58 mA/um at a 1.5 V gate. At a 1.2 V gate
  an sg13_lv_nmos at ss and 85 C carries 0.33 mA/um at 1 V and saturates near 0.35 mA/um, so
  50 um sinks at most about 17.5 mA. The rest of Rs's current lifts CORE until the gate-tied pmos
  conducts, about 1 V over the rail. Because the device saturates, CORE does not rise gradually
  as the width falls but jumps to the pmos clamp once Rs's current exceeds the saturation current.
- Fix: 100 um in 16 fingers of 6.25 um, drawn south of the CORE strip with its own substrate tie
  (the room for it widened west to x = 53.5 um, the cell still 100 x 100 um). ``signoff sim
  signoff/iguma_pad.toml pad_trig --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on
  the extracted cell gives CORE at 0.16-0.28 V at 25 mA (row pad_trig_v, at most 1.0 V), at
  0.20-0.48 V at 30 mA (Rs at its low corner) and at 0.12-0.16 V with TRIG at 1.5 V, the worst
  at ss_hot each time. In operation, with TRIG low, it adds 62-79 fF at CORE, wiring included,
  and about 0.30 uA of leakage at ff_hot with CORE at the supply (5 nA at tt), which the IREF
  pin's 100 uA barely notices. A copy of the enable bench's generated deck with TRIG tied to the
  core's ground gave, against the same copy with the former pad, settle within 2 ns, power within
  0.011 mW and Q1's current 0.15 % lower at ff_hot (tt, ss_hot and ff_hot run).
- Fixed in: the commit that follows aa5baf4.

26. K fell to 1.003 near 6.8 GHz at ff_wcs_cold: the cascode's gate resistor
-----------------------------------------------------------------------------
- Seen: with the RF pads, the control pads and the base clamp in place (aa5baf4),
  ``signoff sim crossings/iguma_crossings.toml sparam --corner ff_wcs_cold`` gave K 1.0027 at
  6.78 GHz and mu 1.0039 at 6.79 GHz, where S21 was 12.4 dB, S11 -5.7 dB and S12 -19.7 dB. With
  3 pF through 0.16 ohm across vddc and gndc, the drain of a rail clamp, K fell to 0.996 there and
  to 1.025 at ss_cold.
- Cause: M1's gate is no clean RF ground. T1 reaches the gate through Cgd, and the part of that
  swing across Rg (13.5 ohm at 0.77 um) is in quadrature with T1; QC follows the gate, and Q1's
  Cbc returns it to the base as a negative conductance that grows with Rg and with frequency. T1
  also reaches QC directly through the 24 fF of M1's finger sidewalls, and EMIT drives the gate
  through the VCAS MIM. The core's ground closes an outer loop: Q1's signal current returns
  through the ground downbonds, and the input pad's 140 fF to gndc and vddc carries the bounce
  back to RFIN. This loop came with the pads and took the crossing from 1.029 to 1.003. The paths
  were broken one at a time in the ff_wcs_cold deck, which gives K at 6.78 GHz as follows.

  - Rg 0: 1.435; the VCAS MIM ideal: 0.589; the VCAS MIM returned to gndc: 2.80; the T1-QC
    sidewall capacitance removed: 1.169.
  - the core's ground tied to the package ground: 1.118; the input pad's rails on the package
    ground: 1.066; the ground wires 25 % shorter: 1.029.
  - more capacitance or less loss across vddc and gndc lowers K: the decoupling all direct
    (Rdmp 0): 0.978; vddc tied to gndc: 0.964; the 3 pF clamp: 0.996. Cdc and the output tap
    move it by at most 0.02.

- Fix: Rg's body at the kit's shortest, 0.5 um, about 10 ohm. Over the five corners and the nine
  sparam crossings, with 0 pF and with 3 pF across the rails, K is at least 1.068 (ff_wcs_cold)
  and mu at least 1.072 (ss_hot with the emitter wires 20 % long). S21 at 5.5 GHz fell 0.08 to
  0.18 dB at the corners, s21_min at ss_hot stayed at 12.65 dB, NF over the band fell 0.01 to
  0.05 dB, and S11 improved by 0.5 to 1.4 dB; S22 rose by 0.3 to 0.5 dB. Tried in the decks and
  not kept: the VCAS MIM at 30 um (K 1.27, S21 1 dB lower), returned to gndc (S21 1.2 dB lower),
  or split between EMIT and gndc (K negative near 11-12 GHz, the loop of note 5); 5 to 20 ohm in
  series with the VCAS MIM (K 0.95 to 0.97); Rdmp halved or doubled (1.006 and 0.999); more
  ground wires, a package change (25 % less inductance: 1.021 with the 3 pF).
  The supply resonance of note 11 stays damped with the clamp's capacitance: the 3 pF moves its
  S21 peak from 0.92-0.99 GHz to 0.87-0.92 GHz and lowers it by about 0.5 dB (-6.20 dB at tt,
  -4.11 dB at ff_cold), and Rg does not move it.
- Fixed in: 7472484.

27. The rail clamp's trigger fired on the 10 us supply ramp
-----------------------------------------------------------
- Seen: first sized schematic of iguma_clamp (detector 730 kohm and 2.9 pF, an all thin-oxide
  inverter chain), ``signoff sim signoff/iguma_clamp.toml clamp_v --schematic``: on the ramp TRIG
  rose to the rail while the supply passed 0.4 to 0.6 V, and the clamp drew 27 mA at ss_cold,
  8.5 mA at ss_hot and 20-40 mA at ff_hot in variants of the chain. Skewing inverter 1 traded the
  ramp against the hold time at ff_cold and never met both.
- Cause: det lags a 10 us ramp by 0.2-0.3 V. Near half a volt of supply that is half the rail,
  which is inverter 1's switching point, and the thin-oxide devices already have gain there, so
  the chain reads the lag as a zap. Any RC detector that holds TRIG 1.1 us at its shortest RC
  puts this point near 0.55 V or higher.
- Fix: P1 and P3 are sg13_hv_pmos (60 um and 128 um, L 0.45 um). Below about 0.6 V they cannot
  lift n1 or TRIG, and by then det lags the rail by less than inverter 1's threshold. TRIG peaks
  at 0.13-0.29 V on the ramp and the clamp draws at most 0.19 mA (ss_hot), while a 10 ns edge to
  the supply still holds TRIG 1.24 us at ff_cold (extracted, ``signoff run
  signoff/iguma_clamp.toml``).
- Fixed in: the commit that adds the rail clamp's layout.

28. The clamp let the rail overshoot in the zap's first nanosecond
------------------------------------------------------------------
- Seen: with the thick-oxide pull-ups the unpowered clamp's rail peaked at 1.45-1.51 V at ss_cold,
  0.2 ns into the zap, over a plateau of 1.23 V at the HBM current's peak.
- Cause: the HBM current starts at 0.27 A/ns into the clamp's few pF, so the big gate must follow
  the rail within a fraction of a nanosecond. The rail's jump lifted n2 through P3's gate
  capacitance and through P2 before n1 had risen, and P3 stayed half off. A 1.35 pF MIM across
  the rail made it worse (1.50 V), because the rail then rose more slowly than the current.
- Fix: a 22 um MIM (0.73 pF) from n2 to GND holds n2 low through the edge, so P3 drives TRIG at
  once; the peak at ss_cold is 1.33 V on the extracted clamp.
- Fixed in: the commit that adds the rail clamp's layout.

29. The clamp's full-width top-metal plates failed the slit rule
----------------------------------------------------------------
- Seen: first DRC of iguma_clamp (99 x 100 um): Slt.c on TopMetal1 and TopMetal2, no metal may be
  wider than 30 um without a slit.
- Cause: the rails are plates over the whole cell, TopMetal2 for VDD and TopMetal1 for GND, sized
  for 1.3 A at the process specification's 15-16 mA/um. Slits across the current cut the
  section, and TopMetal1 already loses 14 um to the VDD bus's island.
- Fix: slits 2 um wide along the current, between solid ends, and none over the MIMs, which need
  none. The cell became 90 x 111 um (9990 um2), so that the GND plate keeps 96.7 um of section at
  the west edge (1.45 A) and the VDD plate 105 um (1.68 A).
- Fixed in: the commit that adds the rail clamp's layout.

30. The control pads left EN's core net 2.1 V over gndc before the rail clamp's trigger was up
----------------------------------------------------------------------------------------------
- Seen: the HBM record at 457d007 (``signoff sim sweeps/iguma_esd.toml esd --corner tt``,
  extracted core and pads) missed on enc in EN +2 kV with VDD open, with the IP alone and against
  IREF: 2.08-2.09 V at 0.6 ns, when the rail stood at 1.29 V and TRIG at 0.55 V. IREF's own zap
  reached 1.52 V on irefc, which the bias block's 1.35 pF Miller capacitor held down.
- Cause: the rail rises 1.3 V in the first 0.6 ns, through the pad's diodevdd, while the rail
  clamp's inverter chain still drives TRIG up. Until then the pull-down is off and CORE is held
  only by the pmos clamp, 0.8 V over the rail.
- Tried, each in one-off copies of the record's case folders (extracted core, 200 ns) with the
  control pad's netlist edited: the pull-down at 200 um (enc 1.91 V); 1 pF of capacitance from
  CORE to GND (1.80 V); Rs at 800 ohm (1.83 V); the pmos clamp at 100 um and 200 um (1.87 and
  1.89 V). 2 pF at CORE held enc at 1.32 V, but it did nothing for the zap with VDD grounded
  (note 31), and IREF's bias loop would carry it.
- Fix: the pull-down's gate is fed from TRIG through Rt (four rppd segments, about 25 kohm) and
  lifted with VDD by Ct (a 0.72 pF MIM), so that it follows the rail at once and TRIG takes over
  after Rt Ct, about 18 ns. enc now peaks at 0.98 V in this zap and irefc at 0.91 V in IREF's.
  Rt Ct at 10 ns gave 0.14 V more in the zap of note 31, and a 10 us supply ramp lifts the gate by
  2 mV.
- Fixed in: 335470c.

31. With VDD grounded the pull-down could not take the control pad's current
----------------------------------------------------------------------------
- Seen: the same record missed on enc and irefc in EN and IREF +2 kV with VDD grounded: 1.93 V at
  4.5-4.9 ns, the rail at 0.87 V.
- Cause: the supply wire to the grounded pin carries part of the zap, so the rail peaks at only
  0.85-0.87 V, and TRIG, which cannot rise above the rail, stays 0.3-0.5 V under it for the first
  5 ns. At its gate's 0.5-0.85 V, 100 um of pull-down sinks 1.4-17 mA of Rs's 15-23 mA, and the
  pmos clamp, 10 um, takes the rest only 1.0-1.07 V over the rail. A 10 um gate-tied pmos carries
  most of its current in its drain junction; at 100 um its channel carries 7.8 mA at 0.73 V.
- Tried, as in note 30: the pull-down at 200 um (1.93 V, its gate still at TRIG); Rs at 800 ohm
  (1.91 V); the pmos clamp at 100 um and 200 um (1.78 and 1.73 V), and at 100 um with Rs at
  800 ohm (1.62 V), with 1 pF at CORE as well (1.62 V); the gate feed of note 30 (1 pF and
  20 kohm, ideal elements) with Rs at 410 ohm (1.92 V), with the pull-down at 200 um as well
  (1.63 V), and with Rs at 800 ohm and the pmos at 10 um (1.59 V).
- Fix: with the gate feed, Rs at about 800 ohm (rppd 4 um x 12 um), the pmos clamp at 50 um
  (16 fingers) and the pull-down at 150 um (24 fingers). enc and irefc peak at 1.21 and 1.20 V in
  these zaps in ``make esd`` at 335470c (doc/esd.rst, every case passing). The schematic, in
  copies of the case folders with each corner's models, held both nets at or under 1.37 V at
  ss_cold, ss_hot, ff_cold and ff_hot (200 ns runs); with the pull-down at 100 um ss_cold gave
  1.55 V. In 3 us schematic runs at tt the pad's own gates stayed within 1.38 V of their other
  terminals in every EN, IREF and VDD case. IREF's 100 uA drops 40 mV more in Rs. ``signoff sim signoff/iguma.toml
  enable --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` at 335470c, against the same at 457d007,
  gives the IREF pin at 0.562-0.803 V (0.527-0.764 V before), the bench mirror's current 0.3-0.9 %
  lower, Q1's current ratio unchanged (53.55-54.61), settle 0.154-0.224 us and power
  6.15-7.20 mW; ``loop`` at tt gives -125.1 dB (-126.6 dB before).
- Fixed in: 335470c.

32. With the rail clamp in the package the operating point failed at ff_hot
----------------------------------------------------------------------------
- Seen: with iguma_clamp (detector R from VDD to det, C from det to GND, three inverters) in the
  packaged LNA, ``signoff sim crossings/iguma_crossings.toml sparam`` at the five corners and nine
  crossings lost its operating point at one of them: at ff_wcs_hot on one extraction of the core
  (649a646), at ff_hot on another (663b350) ("Transient op failed, timestep too small" after dynamic gmin, true gmin
  and source stepping had failed). Without the clamp each passed. Options did not help for long:
  ``.options noopiter`` passed ff_wcs_hot and then failed ff_hot; removing the clamp's n2 capacitor
  or swapping its pmos passed one corner and moved the failure.
- Cause: the plain Newton start fails on this circuit at every corner, with or without the clamp
  (the npn13G2 self-heating limit then reports a NaN), and ngspice goes on to gmin stepping, which
  puts a conductance from every node to ground. That pulls det, 730 kohm from VDD, to ground, the
  chain reads a zap, and the 2800 um device pulls the rail down through the supply wire's 1.15 ohm,
  which holds det down further: a loop with a fold. As gmin falls the op must jump from the clamp
  on and the rail near 0.1 V to the clamp off and the LNA biased, and the jump failed where Newton
  could not land it.
- Fix: the detector is turned over, C (the same 2.9 pF) from VDD to det and R (the same 730 kohm)
  from det to GND, so that det sits at GND in operation and gmin pulls it the way it already is;
  the chain has two inverters. The chain was sized on the schematic clamp
  (``signoff sim signoff/iguma_clamp.toml clamp_v --schematic`` at the five corners, working
  tree before 8c631a4). A thin-oxide N1 let TRIG rise to 0.6 V on the 10 us ramp, because early
  in the ramp det stands at half the rail; N1 is now sg13_hv_nmos 16 um, and a weak thin-oxide
  pull-up (0.5/5 um, gate at GND) lifts n1 with the rail before the thick-oxide P3 can turn on.
  n1's capacitor is 15 um (22 um slowed n1 on the ramp: TRIG 0.37 V and 1.8 mA at ss_hot). The
  MIM's top plate now has to be VDD, so the plates swap: GND on TopMetal2 over the whole cell, VDD
  on TopMetal1 with islands for GND's stacks. The sparam bench passes at all fourteen conditions,
  with and without ``noopiter`` (``signoff sim crossings/iguma_crossings.toml sparam`` at all
  fourteen, extracted core and pads, at 8c631a4), and the bench keeps ngspice's default start.
  Extracted clamp (``signoff run signoff/iguma_clamp.toml`` at 8c631a4): clamp_v 1.10-1.35 V,
  hold 1.38-1.89 us, on the ramp det at most 0.28 V, TRIG at most 0.29 V and the clamp's current
  at most 0.26 mA. In the package the powerup bench (``signoff sim signoff/iguma.toml powerup``
  at the five corners, extracted core and pads, 8c631a4) gives TRIG 0.21-0.39 V on the ramp and
  the clamp's current at most 0.77 mA (ss_hot), where the first detector gave 0.20 V and 20 uA
  at tt (same bench, at 663b350); the clamp alone moved the same way with n1's capacitor at
  22 um, which the weak pull-up charges. powerup stays 0 us at every corner.
- Fixed in: 8c631a4.

33. A capacitor and switch from IN to RFOUT could not match the bypass
---------------------------------------------------------------------
- Seen: ``python3 circuits/bypass_fit.py`` (the packaged LNA with EN low and the bypass block left
  out, as a 5-port at the five corners, schematic core) shows IN, towards the source through Lg,
  at 102-134 ohm with +8 to +40 ohm of reactance, and RFOUT, the 50 ohm load in parallel with the
  off amplifier's output, at 19-33 ohm. The best series capacitors into RFOUT on a switch model of
  two 80 um devices leave S11 at -5.4 dB and S21 at -9.6 dB at worst over the corners; into T2,
  -7.5 and -8.7 dB with S22 at -6.8 dB.
- Cause: Lg and the off stage's 0.2 pF at IN form an upward L-section, so IN sits near 120 ohm,
  while the off amplifier's output, matched to 50 ohm, halves the load at RFOUT. Series capacitors
  cannot step 120 ohm down to 28 ohm; a shunt element would need an inductor, and the core has
  none.
- Fix: the path ends at T1, tank 1 of the double-tuned load, which the off amplifier holds at
  114-169 ohm with +15 to +84 ohm of reactance: the series capacitors tune out Lg's and tank 1's
  reactance, and the load's tap then carries the signal to RFOUT matched, as it does in high gain.
  The script gives Cb 0.6 pF and Co 1.0 pF (S21 -5.75 dB, S11 -12.2 dB, S22 -10.3 dB at worst on
  the model); Cb is held small because the off switch reaches IN through it in high gain. On the
  whole schematic circuit (sparam_bypass at the five corners, working tree before the bypass
  mode's commit) S21 is -5.74 to -4.96 dB, S11 at most -12.1 dB, S22 at most -11.2 dB.
- Fixed in: the commit that adds the bypass mode.

34. In bypass, M1 still drew 0.3 mA from T1 with its gate grounded
-----------------------------------------------------------------
- Seen: twotone_bypass at two 0 dBm tones on the schematic core (working tree before the bypass
  mode's commit, VCAS's feed opened and M1's gate pulled low by a 2 um nmos): the VDD pin's
  current averaged 296 uA at tt and 332 uA at ss_hot, nearly all of it through L1; Q1's base
  peaked at 0.88 V, QC fell to -0.36 V and VCAS rose to 0.14 V. IIP3 at that level was 10.7 dBm.
- Cause: with M1 off, QC floats, and Q1's base-collector capacitance drags it below ground on the
  negative half-waves, so M1's Vgs reaches 0.5 V and it conducts from T1 in pulses, while T1
  swings to 2 V. A gate held at ground does not keep a source-follower off.
- Tried: a 10 um nmos tying VCAS to QC in bypass, so that M1's Vgs stays at 0 and the 2.4 pF VCAS
  MIM holds QC. At 0 dBm a tone the current fell to 1.5 uA at tt. But the tie puts Q1's
  base-collector capacitance from B to an AC ground, and through Cdc on IN: on the extracted core
  it cost the bypass path 0.7-0.8 dB of S21 (sparam_bypass with and without the tie's lines in
  the extracted netlist, tt and ss_hot, working tree before the bypass mode's commit), which the
  path could not spare.
- Fix: no tie. M1's gate is held at ground by Mnc (10 um) and its feed opened by Mpc, as planned,
  and the rows are judged at -5 dBm a tone, 15 dB under the +10 dBm that the bypass must reach,
  where Q1's base peaks near 0.57 V and M1 stays off. Above that the current grows; the bypass
  compression record of ``make sweeps`` is to give it, with Q1's base peak, up to the 1-dB point.
- Fixed in: the commit that adds the bypass mode.

35. The operating point failed at ff_hot as devices were added to the core
--------------------------------------------------------------------------
- Seen: with the bypass block's first netlist (no resistor at the T switch's middle node M), the
  sparam bench's operating point failed at ff_hot in both modes on the schematic core ("Transient
  op failed, timestep too small" after dynamic gmin, true gmin and source stepping), and the noise
  bench with BYP high failed at ff_hot in another variant. On the extracted core the failure came
  and went with the layout: each of the first two drawings failed at ff_hot, and single-element
  changes of the netlist (Rd, Co) moved it between the modes. Taking out any one of the clamps,
  the shunt device or the series devices passed, as did ``.options klu``, ``abstol=1e-10`` or
  ``gmin=1e-11`` in one case and not in the next.
- Cause: as in note 32, the plain Newton start fails on this circuit at every corner, and gmin
  stepping must carry the rail clamp from on to off; ngspice also reported a singular matrix at the
  base-bias chain's rppd nodes during the steps. The npn13G2 self-heating limit reports a NaN at
  the start, from the devices that carry no current (the base clamp, Q2 before it starts and the
  row's two dummy units, each found by turning self-heating off on the others). Whether a step
  lands depends on the whole matrix, so a change anywhere can move the failure.
- Fix: M has its own 25 kohm to ground, as A and N do, and every bench of the packaged LNA steps
  gmin by a third (``gminfactor=3``) rather than ngspice's tenth. On the extracted core of the
  working tree before the bypass mode's commit, sparam and sparam_bypass at the five corners, each
  on the netlist as extracted and on seven variants with one element changed (Rd 5.8, 6.5 and
  7 um, Ro 3.8 um, Co 29 and 31 um, Cb 23 um), failed 3 of 80 runs with the default steps, 3 with
  a half, 4 with a fifth and none with a third. With a third, the operating point of every other
  bench held at the five corners, but twotone_bypass's failed at ff_hot; that deck also skips the
  plain Newton start (``noopiter``), which passed it at the five corners. The margin is not
  understood, only measured: each change to the core is run at the five corners in both modes
  before it lands. Self-heating
  cannot be switched off in the signed-off runs, which simulate the extracted core as Magic
  writes it.
- Fixed in: the commit that adds the bypass mode.

36. The first drawing of the bypass path cost high gain 0.8 dB at tt and 1.7 dB of S21 at ss_hot
-----------------------------------------------------------------------------------------------
- Seen: with the path drawn in two halves (Cb, S1, Sh and Ka by IN, Co, S2 and Kn by T1, the
  middle node M run 120 um across the core on TopMetal2, S1 and S2 80 um, Ka and Kn 10 um), the
  sparam bench on the extracted core (working tree before the bypass mode's commit) gave S21 at
  5.5 GHz 13.11 dB at tt against 13.94 dB before the path, and S21 in band 10.95 dB at ss_hot,
  under the 12 dB limit; sparam_bypass gave -8.65 dB at ss_hot, S11 -6.3 dB.
- Cause: measured by cutting the path's capacitors out of the extracted netlist, one at a time,
  and by a plain capacitor at IN in its place: every fF on IN costs high gain about 0.011 dB at
  tt (30 fF, 0.31 dB; 65 fF, 0.72 dB), because IN lies inside the input match between Lg and Cdc;
  Lg and the emitter wires could not buy it back. The 80 um S1, its clamp and A's wiring put about
  65 fF there. At T1 the path's 70 fF detuned tank 1 on top of its trim capacitor C1. In bypass,
  M's 45 fF and the tie of note 34 loaded the path.
- Fix: S1 20 um, Ka and Kn 5 um, S2 and Sh 40 um, Cb 24 um and Co 30 um, chosen on the extracted
  netlist with the devices' fingers and the capacitors edited in place, at the five corners and in
  both modes; the whole path drawn as one block beside IN, with T1 carried to Co on TopMetal2, so
  that only tank 1, which is retuned, takes the long wire; C1 removed; Rd from 700 to 880 ohm
  (l = 6.5 um), which buys back 0.1-0.2 dB for about 0.02 of K. The path now costs high gain
  0.34 dB at 5.5 GHz at tt on its IN side (sparam with Cb cut out of the extracted netlist, working
  tree before the bypass mode's commit); the figures after the fix are in the CI run of that commit.
- Fixed in: the commit that adds the bypass mode.

37. S21 fell to 11.5 dB with slow transistors against bcs resistors and capacitors
-------------------------------------------------------------------------------------
- Seen: the crossing ss_bcs_hot (ss MOS, wcs HBT, bcs resistors and capacitors, 1.14 V, 85 C)
  gave S21 of 11.52 dB at 5.85 GHz (limit 12 dB); ss_hot gave 12.25 dB. The crossing file had
  set the HBT to bcs for this case, which gives 12.75 dB, so slow transistors against fast
  passives had not been simulated; it now carries the wcs HBT of the slow corners. The same run
  of the nine sparam crossings also gave S21 11.98 dB at ss_hot with the emitter wires 20 % long,
  and S11 -6.76 dB with them 20 % short.
- Cause: S21 at ss_hot had 0.25 dB of margin, less than the passives' spread. The rppd sheet
  falls 18 % from wcs to bcs, which lowers tank 1's level through Rd and adds loss at the tap
  through Ro (0.35 dB at ss_hot with only the resistors at bcs); the MIMs at 0.9x take another
  0.35 dB, most at the band's upper edge, where the slow stage's gain already falls with
  frequency.
- Attempts, on the extracted netlist with values edited in place, at the five corners, the nine
  crossings and in bypass: (1) one element at a time: Rd 8 um alone gave 11.78 dB at
  ss_bcs_hot and took K at ff_wcs_cold to 1.054; Lg 1.9 nH, Ro 5 um or Cc 11.5 um gave 0.03 to
  0.11 dB each. (2) A coordinate search of Lg, L1, L2, Le, Rd, Ro, Cc, Ct1 and Ct2 for the
  greatest least S21 under margins on S11, S22, K, mu and the bypass rows reached 12.59 dB,
  but widened the passband's low side: S21 at 2.44 GHz rose from -4.91 to -1.55 dB at
  ff_wcs_cold. Not kept. (3) The same search with S21 at 0.9 and 2.44 GHz held within 0.5 dB of
  their former values at each corner and crossing.
- Fix: attempt 3. Rd 9 um (about 1.2 kohm), Ro 4.3 um (about 590 ohm), Cc 11.2 um, Ct1 20.7 um,
  Ct2 9.3 um, L1 2.06 nH, L2 1.9 nH, Lg 1.72 nH and emitter wires 0.63 mm (Le 0.262 nH). On the
  drawn and extracted core: S21 at least 12.38 dB at ss_bcs_hot, 12.95 dB at ss_hot and 14.25
  dB at tt; every row holds at the five corners and the nine crossings, S11 at most -7.16 dB
  (ff_cold with the wires 20 % short), K at least 1.091 and mu at least 1.067. S21 at 5.5 GHz
  at tt rose from 13.74 to 14.59 dB and NF at 5.5 GHz fell from 1.32 to 1.22 dB. S21 at
  2.44 GHz is at most -4.88 dB over the corners (-5.19 dB before). With S21 at 5.5 GHz at tt
  above the 14.45 dB of the design before the pads, the pads' budget (at most 0.2 dB under
  that figure, note 21) is met, and its row left signoff/pending; at a fixed tune the pads still
  cost about 0.35 dB.
- Fixed in: the commit that adds this note.

38. The bypass benches' operating point failed at ff_hot after the load was retuned
------------------------------------------------------------------------------------
- Seen: with note 37's sizes, noise_bypass and twotone_bypass stopped at ff_hot with "Transient
  op failed, timestep too small"; every other bench and corner held.
- Cause: as in note 35, gmin and source stepping land or fail by the whole matrix, and ngspice's
  last resort, a transient from zero at full supply, failed too. The operating point alone
  (``op`` in place of each deck's analysis) of eleven benches at the five corners, on the
  extracted core as drawn and with four single-element variants (Rd 8.5 and 9.5 um, Ct2 9 um,
  Ro 4 um), failed 3 of 250 times with the decks' options, 8 with ``noopiter`` everywhere, 3 to
  18 with a nodeset that starts the rail clamp off (gmin steps of a tenth, a third or a half), and
  2 to 17 with ``rshunt`` of 1e10 or 1e12 ohm. Every failure was at ff_hot.
- Fix: ``optran 1 1 1 10n 20u 10u`` in every deck of the packaged LNA, so that ngspice's last
  resort ramps the supplies over 10 us, as at power-up: 0 of 500 failed, with and without
  ``noopiter``. A supply-ramped start leaves a second analysis in the same run at zero supply, so
  the noise benches no longer run ``ac`` after ``noise``: |H| is the noise run's own ratio of
  output to input-referred noise, which gave the same NF to the printed digits at tt.
- Fixed in: the commit that adds note 37.

39. The model bench gave no IIP3 at ff_cold and ff_hot after the load was retuned
----------------------------------------------------------------------------------
- Seen: the CI run at 89b746b (clean clone): at ff_cold the model's IM3 rose 3.322 dB per dB over
  its three tones (-37.1 to -27.1 dBm), outside the bench's 3 within 0.3; at ff_hot the stage's
  DC deck stopped with "Transient op failed" where its second sweep returns the base to its first
  voltage with T1 0.225 V under the supply. The other three corners gave slopes 3.07-3.27.
- Cause: the retune of note 37 raised S21 about 1 dB and tank 1's level, so T1, and M1's drain
  with it, swings more for the same input; at ff_cold, the highest gain, the fifth-order terms of
  note 20 reached the top tone (IM3 17.4 dB per 5 dB there, 15.9 dB between the lower two). The
  DC deck kept ngspice's gmin steps of a tenth, which the packaged benches left in note 35.
- Fix: the tones at 40, 35 and 30 dB under the probe's intercept, where IM3 lies 60 to 80 dB
  under them: slopes 3.18 at ff_cold, 3.14 at ff_hot and 3.15 at tt (``signoff sim
  signoff/iguma.toml model`` on the working tree of this fix). At 80 dB under the tones, reltol
  1e-5 reads IM3 within 1.1 dB (lower side) and 0.3 dB (upper side) of reltol 1e-6 (tt, -42.07
  dBm a tone), high and so on the safe side for the row. IIP3 at tt reads -2.30 dBm against -2.84
  dBm at the former powers. The DC deck steps gmin by a third, which held at ff_hot and at the
  four other corners.
- Fixed in: the commit that adds this note.

Tool traps met (not design failures)
------------------------------------
- The kit's PCell library writes its preprocessed modules to fixed names in the temporary
  folder and removes them after loading: in the CI run at 89b746b the coupling capacitor's fault
  copy failed to draw (``/tmp/ptap1_code_pre.py`` missing) while another copy drew at the same
  time. The Makefile's KLayout runs set TMPDIR to the checkout's build/tmp.
- The kit's bondpad has no device in the kit's KLayout LVS deck, which signoff uses for cells with
  ESD diodes: a schematic line ``XP PAD bondpad`` made LVS stop on an unknown subcircuit. The pad
  cells' schematics leave it out; the kit's bondpad model has no elements, so nothing changes
  electrically.
- The enable bench's probe of Q1's collector, ``v(xdut.xcore.xst.qc)``, names a node inside the
  stage's subcircuit, which the flat extracted netlist calls ``xst_qc``; QC is now a port of the
  stage, so the node is ``xdut.xcore.qc`` in both views.
- The extraction gives M1 as 64 one-finger devices and each rppd body as a floating node: the
  function bench's transient runs about 3.3 times slower than on the schematic (70 s against
  21.5 s for 0.15 us at ss_hot); at T/32 over 1.01 us a corner takes several minutes. A reltol of
  1e-3 saved a third and was not taken.
- Poly resistors do make noise in ``.noise`` here: on the first cut at tt,
  ``noise v(rfout) VEMF lin 1 5.5e9 5.5e9 1`` listed Rb's rppd ("body thermal noise") among the largest contributions, with the
  gate coil's loss, M1 and the eleven Q1 units.
- ngspice merges any node named GND with node 0 unless ``set no_auto_gnd`` (note 5).
- A second ``tran`` in one deck (the bias-loop kick, first placed in kick.sp after the T1 and VCAS
  kicks) started from another operating point: Q1 at 0.6 mA with its base at its usual voltage,
  which points at the npn13G2 self-heating nodes; the transient recovered by itself, but in a
  clean-clone CI run ngspice then died with signal 11 at ff_cold. The bias-loop kick is now its
  own bench (benches/loop.sp), and each bench runs one analysis from a fresh operating point.
  A fresh .op with the other run's node voltages as .nodeset lands on the usual state (5.6 mA);
  the cause inside ngspice was not looked into further.
- In klayout.db, ``pya.DTrans(-2, 6)`` is a rotation code and a mirror flag, not a displacement:
  the first test cell's tie landed on the transistor. Placements go through a ``DVector``
  (``place`` in layout/common.py).
- The kit's via_stack PCell spreads the columns of an array larger than 3 x 3 to 0.48 um and keeps
  its rows at 0.41 um, and a stack centred off the 5 nm grid fails the deck. The first via
  routine counted columns at 0.41 um and did not snap, so a wide emitter array ran about 15 um
  past its box; layout/common.py's ``via`` now counts as the kit draws and snaps to the grid.
- A command bench in the drawn core's configuration needs ``cell``, and then must read
  ``$SIGNOFF_NETLIST``, or its figures are refused as not this circuit's. layout/rules.py takes
  the netlist and checks that it defines the cell whose GDS it measures.
- ngspice's ``wrs2p`` writes nothing, silently, unless the deck has ``.csparam Rbase=50``.
- A ``save`` line in an ``.sp`` deck drops the S-parameter vectors; the sparam deck saves everything.
- signoff sim empties its run folder on every call; a copy of the folder needs the
  ``build/signoff/*/spice/.spiceinit`` beside it to run again by hand.
- Magic's ext2spice did not finish on the first layout of iguma_clamp (full plates without slits,
  99 x 100 um): it extracted in a second and then wrote the netlist for over 20 minutes without
  ending, from signoff and by hand alike. The slitted 90 x 111 um cell extracts in 5 s. Which
  feature stalled it was not found.
