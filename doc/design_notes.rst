==================
Iguma design notes
==================

Each design failure met while building Iguma, with its cause and its fix, in the order met.
Figures are from ``signoff sim signoff/iguma.toml BENCH --corner CORNER`` on the schematic (tt unless
named). A 'seen' figure comes from the working tree just before the commit named in the note's
'Fixed in' line, which first holds the fix; the fix's figures are from that state too, and the
final figures of every row are in README.md (CI run at ce03c0b).

1. The planned base-emitter MIM (Cex) cut the input's real part to a quarter
----------------------------------------------------------------------------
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
- Cause: with S21 near zero, mu tends to 1/|S22|, and below the band the output tap (Ct1 in series,
  Ct2 to ground) leaves RFOUT almost open and lossless, so |S22| was 0.9999.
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
  bounce into M1's gate, through QC and Q1's Cbc to the base, and with |S22| near 1 out of band the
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

Tool traps met (not design failures)
------------------------------------
- Poly resistors do make noise in ``.noise`` here: on the first cut at tt, `noise v(rfout) VEMF lin 1
  5.5e9 5.5e9 1` listed Rb's rppd ("body thermal noise") among the largest contributions, with the
  gate coil's loss, M1 and the eleven Q1 units.
- ngspice merges any node named GND with node 0 unless ``set no_auto_gnd`` (note 5).
- A second ``tran`` in one deck (the bias-loop kick, first placed in kick.sp after the T1 and VCAS
  kicks) started from another operating point: Q1 at 0.6 mA with its base at its usual voltage,
  which points at the npn13G2 self-heating nodes; the transient recovered by itself, but in a
  clean-clone CI run ngspice then died with signal 11 at ff_cold. The bias-loop kick is now its
  own bench (benches/loop.sp), and each bench runs one analysis from a fresh operating point.
  A fresh .op with the other run's node voltages as .nodeset lands on the usual state (5.6 mA);
  the cause inside ngspice was not looked into further.
- ngspice's ``wrs2p`` writes nothing, silently, unless the deck has ``.csparam Rbase=50``.
- A ``save`` line in an ``.sp`` deck drops the S-parameter vectors; the sparam deck saves everything.
- signoff sim empties its run folder on every call; a copy of the folder needs the
  build/signoff/*/spice/.spiceinit beside it to run again by hand.
