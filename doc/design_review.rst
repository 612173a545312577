======================
Iguma design review
======================

The design was reviewed six times: the architecture before any circuit (DR-1 to DR-11), the
specification and the architecture (cases 1 and 2), the first cut before the core was drawn (R-1 to
R-5), the model with its bench once built (M-1 to M-3), the built design with the additions
beyond the specification (B-1 to B-3, X-1 to X-5, section 6), and the drawn RF pads with the HBM
record and the proposed rail clamp (P-1 to P-8, section 7). Each finding is listed below with its
severity, the fix or the reason for none, and the test or run that covers it. Severities for DR-1
to DR-11, the second review and M-1 to M-3 are assigned here from the failing case's effect on a
row; R-1 to R-5 carry the review's own.

Unless named otherwise, figures come from the whole CI run, ``bash .ci/run`` in a clean clone at
commit f7a7f2d (``make test``: ``signoff run signoff/iguma_core.toml``, then
``signoff run signoff/iguma.toml``), on the **extracted** core at the five corners, with the
corner named; iip3 and model_s21 come from the **model** fitted in that run. The transistor
figures are the same as in the CI run at 85bdfc2. Per-corner values are in
``build/signoff/iguma/spec/values.csv`` of that run and in the datasheet.

1. Architecture review
======================

The table lists the eleven findings of the architecture review.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1: NF read low by up to 0.2 dB, the source given ``temp=``
     - medium
     - Source and load ``noisy=0``, no ``temp=`` on resistors,
       F = 1 + N_out / (4 k 290 Rs abs(H)^2) in iguma/measure.py.
     - ``pytest tests/test_measure.py``: a 6 dB matched pad at 85 C, run in ngspice, gives
       6.7039 dB against 1 + (L - 1) 358.15/290 = 6.7040 dB; with a noisy load it reads 9.82 dB.
   * - DR-2: benches judged the LNA on a ground the package does not have
     - high
     - ``iguma`` holds Le, the six ground downbonds and the VDD wire, both ports return to the
       package ground, ``no_auto_gnd`` keeps the core's ground its own node (design notes 5), and
       the cascode-gate MIM returns to Q1's emitter.
     - Row core_ground: the core's ground moves 19.7 mV or more during the T1 kick at every
       corner. sparam at ff_cold: K 1.146, mu 1.061.
   * - DR-3: K and mu cannot show an internal oscillation
     - high
     - Kick bench (20 ps kicks into T1 and VCAS) with row ring; loop bench for the bias block's
       own loop with row bias_loop.
     - ring_db -77.5 dB worst (ss_cold); ring_bias_db -82.3 dB worst
       (ss_hot).
   * - DR-4: EN low left IREF open
     - medium
     - EN low shunts the IREF pin to ground; the benches feed IREF from an sg13_lv_pmos mirror with
       the ideal 100 uA on its diode side only; power counts the VDD-pin and IREF currents.
     - enable bench: iref_off_v 0.031-0.046 V, iref_on_v 0.489-0.722 V over the corners; power
       6.75 mW at tt.
   * - DR-5: the input budget contradicted itself
     - high
     - Le as three parallel emitter downbonds with their mutual inductance, now 0.72 mm wires and
       0.315 nH (design notes 8, 9, 12), Q1's own input capacitance.
     - S11 at most -7.94 dB (ff_cold); the Le crossings in section 4.
   * - DR-6: S21 at ss_hot fell below 12 dB on the architecture's budget
     - high
     - A passband flatter and wider than budgeted, so the MIM shift at wcs costs little.
     - S21 at ss_hot 12.94 dB (least in band), function at ss_hot 13.18 dB. The
       centre gain at tt, 14.45 dB, is under the architecture's 16.5 dB budget line; every
       row holds.
   * - DR-7: nothing checked the model's nonlinearity
     - medium
     - model/iguma_stage.va: Ib and Ic as cubics of the internal vbe from a DC sweep of the
       extracted core with Q1 isothermal, re from the curvature of ln Ic, the real bias block
       around it; the transistor two-tone of ``make sweeps`` at all five corners (design notes
       15 and 20).
     - Row iip3 on the model: -2.26 to -5.05 dBm (ff_hot). ``make sweeps`` at 1b8a8a9
       (doc/sweeps.rst): the model is 0.98 to 1.97 dB above the transistors, within 1 dB at
       ss_hot only. Recorded as a miss; self-heating moves the transistors' IIP3 by at most
       0.2 dB. Run again at 8c631a4 with the drawn pads and the rail clamp: 1.26 to 2.16 dB
       above, within 1 dB at no corner.
   * - DR-8: the model fit could not reach the stage in the extracted core
     - medium
     - The core's top cell labels B, QC, VCAS and X on metal; QC is a port of the stage, so the
       extracted netlist names the nets ``b``, ``qc``, ``vcas`` and ``xbi_x`` as the schematic does.
     - ``signoff run signoff/iguma_core.toml``: LVS matched with the labels in place. The model
       bench puts ports on ``b``, ``qc``, M1's gate and T1 of the extracted netlist and takes Q1
       and M1 out in turn to de-embed them: Y misfit 0.7-1.0 % for Q1 and 0.16-0.26 % for M1,
       row model_s21 at most 0.014 dB (ss_hot).
   * - DR-9: the settling budget ignored the exponential
     - medium
     - Each pole in the base path at most 45 ns, estimated in iguma_bias.spice; enable run at
       ss_cold first.
     - settle_us 0.221 us worst (ss_cold); row settle at most 1 us.
   * - DR-10: headroom at ss_cold on the HBT model's edge
     - high
     - VCAS at vdd; M1 256 um / 0.25 um (design notes 7).
     - enable at ss_cold: vbc_q1_v 0.372 V (budget at most +0.4 V).
   * - DR-11: CI time
     - medium
     - Q1 as 11 units of Nx 5, function step T/32 with RFOUT saved only from 0.999 us, one
       analysis a bench.
     - The CI run at db54882 took 30 min 57 s on this machine's 8 cores with nothing else
       running, just over the aim. The extracted core's function bench and the model bench, run
       again by the emitter-tie fault, dominate it (design notes, tool traps).

2. Review of the specification and the architecture
===================================================

The table lists the two cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1: no row held S22, so the load could pass far from 50 ohm
     - medium
     - Project row s22_max, at most -10 dB in band at every corner; Rd terminates tank 1, and the
       tap was sized for S22 and ripple together, then resized for the output pad (design notes 10).
     - S22 at most -11.01 dB (ss_cold).
   * - 2: the coupling of the emitter and ground downbonds cancels part of Le
     - medium
     - Placement fixed in circuits/iguma.spice: ground wires perpendicular to the emitter wires and
       at least 0.5 mm away; k 0.02 a pair as an allowance in the netlist.
     - sparam at tt on the schematic at commit ce03c0b, the 18 emitter-to-ground couplings set to
       0, 0.02 and 0.18: S21 at 5.5 GHz 16.11, 16.17 and 16.53 dB. The model LNA carries the same
       package: at tt and -32.62 dBm per tone the model's IIP3 (worse side) read -3.29, -3.32 and
       -3.76 dBm with the couplings at 0, 0.02 and 0.18 (model fitted in the CI run at 1b8a8a9, the same as at f7a7f2d).

3. Review of the first cut
==========================

The table lists the review of the first cut, whose cases were found on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1: the DC block's bottom plate and Le at -20 % take S11 past -7 dB at ss_hot
     - high
     - Plate and pads in the schematic's loads, then Cdc 3 pF with its bottom plate on IN, Lg
       1.75 nH and emitter wires 0.72 mm (Le 0.315 nH), retuned on the extracted core in three
       recorded steps (design notes 9 and 12).
     - ``make crossings`` on the extracted core: S11 -7.14 dB at ss_hot with the emitter wires
       20 % short (section 4); at the five corners S11 at most -7.94 dB (ff_cold).
   * - R-2: M1's finger sidewalls load tank 1
     - low
     - Budgeted on the schematic (23 fF T1 to QC), then judged on the extracted core, where C1
       went from 7 um to 5.5 um square (design notes 12).
     - QC to T1 in the core's extracted netlist of that run: 23.7 fF. S22 at most -11.01 dB, mu at least
       1.061 (ff_cold).
   * - R-3: the supply wire resonates with the core's decoupling inside the cellular bands
     - medium
     - Two of the four decoupling MIMs return through an rsil resistor of about 9 ohm (design
       notes 11); the sparam bench prints S21 at 0.9 and 2.44 GHz.
     - S21 at 0.9 GHz -6.48 dB at tt, at most -4.33 dB (ff_cold); at 2.44 GHz
       -6.67 dB at tt, at most -5.23 dB (ss_cold). Printed, no row.
   * - R-4: the RF pads carry no capacitance
     - medium
     - 40 fF at RFIN and at RFOUT in iguma.spice, estimated from the kit's TopMetal1 coefficients
       for an 80 um octagonal pad of TopMetal2 over TopMetal1, and marked as an estimate. ESD
       devices at the pads are not added.
     - Every sparam, noise and function run carries them; the tap was resized for the output pad
       (design notes 10).
   * - R-5: a model of Q1's base-emitter terms alone can miss the stage's IM3
     - medium
     - The model is fitted on the stage (Q1 and M1) at B, QC, T1 and M1's gate, with Cmu's slope
       against vbc and M1's drain current as a cubic of vgs and vds (design notes 20).
     - ``make sweeps`` at 1b8a8a9: model 0.98 to 1.97 dB above the transistors over the five
       corners, a miss at four of them, recorded in doc/sweeps.rst. Dropping M1's vds terms
       had put the model 0.5 to 5.2 dB above. At 8c631a4, with the drawn pads and the rail
       clamp: 1.26 to 2.16 dB above at every corner.

4. Crossings
============

Each block's shortest bench was run once outside CI, with ``make crossings`` at commit 7e7135d on
the extracted core: sparam for the stage, input, load and package, enable for the bias. The
corners are those of crossings/iguma_crossings.toml: ss transistors with bcs passives and HBT,
ff with wcs, ff and hot at 1.14 V, and the emitter wires 20 % long and short at ss_hot and
ff_cold. The table gives the sparam figures; no row was missed. The layout has changed since
that commit only in the via counts of large arrays, which moved no row's figure at the five
corners (CI runs at a99ae0f and 85bdfc2).

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min, dB
     - Ripple, dB
     - S11 max, dB
     - S22 max, dB
     - K min
     - mu min
   * - ss_bcs_cold
     - 14.82
     - 0.24
     - -8.52
     - -13.18
     - 1.187
     - 1.063
   * - ss_bcs_hot
     - 13.47
     - 0.14
     - -9.54
     - -14.23
     - 1.371
     - 1.080
   * - ff_wcs_cold
     - 15.07
     - 0.25
     - -8.51
     - -11.19
     - 1.029
     - 1.037
   * - ff_wcs_hot
     - 13.26
     - 0.44
     - -8.26
     - -12.03
     - 1.199
     - 1.070
   * - ff_hot_low
     - 13.56
     - 0.13
     - -9.07
     - -14.60
     - 1.334
     - 1.080
   * - ss_hot_le_long
     - 12.68
     - 0.27
     - -9.34
     - -10.59
     - 1.130
     - 1.057
   * - ss_hot_le_short
     - 13.21
     - 0.76
     - -7.14
     - -13.14
     - 1.416
     - 1.080
   * - ff_cold_le_long
     - 14.03
     - 0.54
     - -7.03
     - -11.97
     - 1.065
     - 1.012
   * - ff_cold_le_short
     - 15.81
     - 0.19
     - -8.46
     - -14.76
     - 1.254
     - 1.098

The enable bench at the five supply and passive crossings settled within 0.158-0.209 us, with
power 6.15-7.26 mW, Q1 at 52.96-54.75 times IREF, and Q1's Vbc at most 0.358 V (ss_bcs_cold).
The thinnest margins are K 1.029 and mu 1.037 at ff_wcs_cold, and S11 -7.03 dB with mu 1.012 at
ff_cold with the emitter wires 20 % long.

4.1 Sparam crossings with the drawn RF pads
-------------------------------------------

The sparam crossings were run again with the drawn RF pads and the retuned Ct2 and Lg, with
``signoff sim crossings/iguma_crossings.toml sparam --corner CROSSING --samples 0`` on the
circuits and layout of the commit that follows 9c18e72 (Ct2 8.5 um). The enable crossings were not run again. S11 holds at
ss_hot with the emitter wires 20 % short (-7.24 dB), but misses -7 dB at ff_cold with the wires
20 % long (-6.76 dB, signoff/pending row crossing_ff_cold_le_long). K and mu are thinnest at
ff_wcs_cold. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min, dB
     - Ripple, dB
     - S11 max, dB
     - S22 max, dB
     - K min
     - mu min
   * - ss_bcs_cold
     - 14.35
     - 0.26
     - -8.12
     - -12.72
     - 1.144
     - 1.100
   * - ss_bcs_hot
     - 13.04
     - 0.16
     - -9.15
     - -13.78
     - 1.275
     - 1.094
   * - ff_wcs_cold
     - 14.75
     - 0.28
     - -8.51
     - -12.46
     - 1.004
     - 1.006
   * - ff_wcs_hot
     - 13.00
     - 0.45
     - -8.38
     - -13.38
     - 1.157
     - 1.077
   * - ff_hot_low
     - 13.12
     - 0.15
     - -8.70
     - -13.99
     - 1.276
     - 1.095
   * - ss_hot_le_long
     - 12.43
     - 0.30
     - -9.54
     - -11.80
     - 1.098
     - 1.072
   * - ss_hot_le_short
     - 12.95
     - 0.76
     - -7.24
     - -14.65
     - 1.337
     - 1.079
   * - ff_cold_le_long
     - 13.58
     - 0.55
     - -6.76
     - -11.78
     - 1.045
     - 1.071
   * - ff_cold_le_short
     - 15.33
     - 0.14
     - -8.04
     - -13.74
     - 1.196
     - 1.110

4.2 Crossings with the control pads and the base clamp
------------------------------------------------------

Both crossing sets were run again at commit 4a343a1, with the control pads at EN and IREF and the
base clamp in place: ``signoff sim crossings/iguma_crossings.toml sparam --corner CROSSINGS
--samples 0 -j 8`` over the nine sparam crossings and the same with ``enable`` over the five
supply and passive crossings (``make crossings`` runs the same benches one corner at a time). The
sparam figures moved from section 4.1 by at most 0.05 dB in S21, 0.09 dB in S11 and 0.003 in
K. S11 still misses -7 dB
at ff_cold with the emitter wires 20 % long (-6.78 dB, signoff/pending row
crossing_ff_cold_le_long), and K and mu stay thinnest at ff_wcs_cold (1.003 and 1.004). The table
gives the sparam figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min, dB
     - Ripple, dB
     - S11 max, dB
     - S22 max, dB
     - K min
     - mu min
   * - ss_bcs_cold
     - 14.31
     - 0.26
     - -8.14
     - -12.71
     - 1.143
     - 1.102
   * - ss_bcs_hot
     - 13.01
     - 0.16
     - -9.15
     - -13.77
     - 1.278
     - 1.096
   * - ff_wcs_cold
     - 14.71
     - 0.28
     - -8.46
     - -12.45
     - 1.003
     - 1.004
   * - ff_wcs_hot
     - 12.96
     - 0.45
     - -8.31
     - -13.37
     - 1.155
     - 1.079
   * - ff_hot_low
     - 13.09
     - 0.15
     - -8.70
     - -13.97
     - 1.273
     - 1.097
   * - ss_hot_le_long
     - 12.38
     - 0.30
     - -9.45
     - -11.79
     - 1.096
     - 1.075
   * - ss_hot_le_short
     - 12.90
     - 0.76
     - -7.18
     - -14.62
     - 1.337
     - 1.080
   * - ff_cold_le_long
     - 13.55
     - 0.55
     - -6.78
     - -11.77
     - 1.042
     - 1.067
   * - ff_cold_le_short
     - 15.30
     - 0.14
     - -8.05
     - -13.72
     - 1.194
     - 1.111

The enable bench at the five supply and passive crossings, with both control pads in the package,
settled within 0.159-0.211 us (ff_wcs_cold the slowest), with power 6.11-7.23 mW, Q1 at
52.96-54.76 times IREF, and Q1's Vbc at most 0.357 V (ss_bcs_cold).

4.3 Sparam crossings after the cascode gate resistor was shortened
------------------------------------------------------------------

K at ff_wcs_cold stood at 1.003 near 6.8 GHz, and a rail clamp's 3 pF across vddc and gndc took it
to 0.996. With Rg at about 10 ohm (design notes 26) the nine sparam crossings were run again at
commit 7472484 with ``signoff sim crossings/iguma_crossings.toml sparam --corner CROSSINGS
--samples 0 -j 3``, and a second time with 3 pF in series with 0.16 ohm added across vddc and gndc
in circuits/iguma.spice in the working tree, not committed. K is at least 1.068 and mu at least
1.072 at every crossing in both runs, and S11 at ff_cold with the emitter wires 20 % long now
meets -7 dB (-7.15 dB, and -7.06 dB with the 3 pF). The enable crossings were not run again. The
table gives the figures without the 3 pF, and K and mu with it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 min, dB
     - Ripple, dB
     - S11 max, dB
     - S22 max, dB
     - K min
     - mu min
     - K min, 3 pF
     - mu min, 3 pF
   * - ss_bcs_cold
     - 14.14
     - 0.28
     - -8.65
     - -12.43
     - 1.217
     - 1.100
     - 1.206
     - 1.100
   * - ss_bcs_hot
     - 12.86
     - 0.18
     - -9.71
     - -13.45
     - 1.255
     - 1.095
     - 1.255
     - 1.095
   * - ff_wcs_cold
     - 14.63
     - 0.19
     - -9.87
     - -11.99
     - 1.075
     - 1.083
     - 1.068
     - 1.083
   * - ff_wcs_hot
     - 12.96
     - 0.33
     - -9.48
     - -12.86
     - 1.202
     - 1.077
     - 1.202
     - 1.077
   * - ff_hot_low
     - 12.95
     - 0.17
     - -9.24
     - -13.62
     - 1.258
     - 1.096
     - 1.258
     - 1.096
   * - ss_hot_le_long
     - 12.34
     - 0.20
     - -10.80
     - -11.46
     - 1.122
     - 1.072
     - 1.122
     - 1.072
   * - ss_hot_le_short
     - 12.95
     - 0.61
     - -8.08
     - -13.97
     - 1.419
     - 1.080
     - 1.417
     - 1.080
   * - ff_cold_le_long
     - 13.36
     - 0.55
     - -7.15
     - -11.57
     - 1.110
     - 1.084
     - 1.100
     - 1.084
   * - ff_cold_le_short
     - 15.19
     - 0.10
     - -8.72
     - -13.30
     - 1.272
     - 1.112
     - 1.261
     - 1.112

4.4 Crossings of the present design
-----------------------------------

Both crossing sets were run on the present design, with the bypass path, the rail clamp and the
load, gate coil and emitter wires retuned for S21 with slow transistors against bcs passives
(design notes 37), by ``make crossings`` at commit 89b746b. Each crossing's corners are given in
the table as MOS, HBT, resistors, capacitors, supply and temperature; the emitter-wire crossings
scale the wires' inductance at ss_hot or ff_cold. The ss crossings carry the wcs HBT of the slow
corners; the runs of sections 4 to 4.3 set it to bcs there, so slow transistors against bcs
passives had not been simulated before this run. Every row holds at every crossing. The
thinnest figures are S21 12.38 dB at ss_bcs_hot, S11 -7.16 dB at ff_cold with the emitter wires
20 % short, K 1.091 at ff_wcs_cold and mu 1.067 at ss_hot with the wires 20 % long, all above the
1.03 that P-2 asks (section 7). The enable bench settled within 0.156-0.217 us at the five supply
and passive crossings, at 6.15-7.21 mW. The design before the retune missed S21 at ss_bcs_hot
and at ss_hot with the wires 20 % long, and S11 at ss_hot with the wires 20 % short; those runs
are in design notes 37.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corners
     - S21 min, dB
     - Ripple, dB
     - S11 max, dB
     - S22 max, dB
     - K min
     - mu min
     - Settle, us

   * - ss_bcs_cold
     - ss, wcs, bcs, bcs, 1.14 V, -40 C
     - 14.10
     - 0.64
     - -8.29
     - -15.29
     - 1.268
     - 1.093
     - 0.173

   * - ss_bcs_hot
     - ss, wcs, bcs, bcs, 1.14 V, 85 C
     - 12.38
     - 0.70
     - -8.34
     - -15.21
     - 1.372
     - 1.083
     - 0.156

   * - ff_wcs_cold
     - ff, wcs, wcs, wcs, 1.26 V, -40 C
     - 14.95
     - 0.63
     - -8.31
     - -12.48
     - 1.091
     - 1.078
     - 0.217

   * - ff_wcs_hot
     - ff, wcs, wcs, wcs, 1.26 V, 85 C
     - 13.26
     - 0.71
     - -8.19
     - -12.70
     - 1.268
     - 1.072
     - 0.184

   * - ff_hot_low
     - ff, bcs, bcs, bcs, 1.14 V, 85 C
     - 13.67
     - 0.59
     - -7.85
     - -15.97
     - 1.376
     - 1.088
     - 0.164

   * - ss_hot_le_long
     - ss_hot, wires x1.2
     - 12.65
     - 0.60
     - -9.16
     - -11.10
     - 1.167
     - 1.067
     - not run

   * - ss_hot_le_short
     - ss_hot, wires x0.8
     - 13.25
     - 0.90
     - -7.26
     - -13.33
     - 1.486
     - 1.075
     - not run

   * - ff_cold_le_long
     - ff_cold, wires x1.2
     - 14.74
     - 0.35
     - -7.36
     - -13.57
     - 1.141
     - 1.089
     - not run

   * - ff_cold_le_short
     - ff_cold, wires x0.8
     - 15.79
     - 0.73
     - -7.16
     - -17.33
     - 1.305
     - 1.107
     - not run

5. Review of the model and its bench
====================================

The model, its bench and the planted fault that belongs to them were reviewed against the
transistors once built. The table lists what that review found.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M-1: at fixed tone powers the IM3 slope left 3 at some corners (3.38 at ff_cold at -40 to
       -30 dBm), because fifth-order terms from M1's drain bend IM3 and reltol 1e-5 loses IM3 80
       dB under the tones
     - medium
     - A probe at -40 dBm places the three tones 40, 35 and 30 dB under its intercept (35, 30
       and 25 dB until the load's retune, design notes 39); the slope is held to 3 within 0.3
       (design notes 18 and 20).
     - Model bench in CI: slopes 3.19 to 3.28 over the five corners.
   * - M-2: the emitter tied to the core's ground cannot fail iip3
     - medium
     - None in the design, which is not weakened to catch a fault. The fault stays against
       spec:iip3 as a listed miss, and the same patch is planted against spec:s11_max (design
       notes 19).
     - CI: emitter_to_core_ground_match fails s11_max at every corner (S11 -2.30 to +0.76 dB);
       emitter_to_core_ground is open in signoff/pending.
   * - M-3: the model's IIP3 stands above the transistors' by more than the record's 1 dB
     - medium
     - M1's drain current as a cubic of vgs and vds; drain capacitance slopes tried and not kept.
       The rest is not explained and is recorded as a miss (design notes 20).
     - ``make sweeps`` at 1b8a8a9: 0.98 to 1.97 dB; at 8c631a4, with the drawn pads and the rail
       clamp, 1.26 to 2.16 dB (doc/sweeps.rst); signoff/pending row model_two_tone.

6. Review of the built design and of the additions beyond the specification
===========================================================================

The built design was reviewed once more before the RF pads, the control pads, the LEF abstracts
and the bypass mode were added. The table lists each finding with what has been done about it so
far. Figures come from the runs named in each row, at the commit that follows 9c18e72 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B-1: the model's IIP3 row cannot fail on the one circuit fault planted for it
     - medium
     - Open after ten attempts. The replica typed as Nx=5 shorted IREF to the substrate, so the
       core could not be extracted; nine more slips (design notes 23) gave at lowest -7.42 dBm,
       or a run with no value, which is no catch. IIP3 is set at Q1's input under Le's feedback
       with the input matched, and a slip that lowers the degeneration also reflects the
       source's power. The design is not weakened to catch a fault.
     - ``signoff sim signoff/iguma.toml model --corner ff_hot --samples 0`` on a patched clone for
       each slip (tt and ss_cold for three); signoff/pending row iip3_fault.
   * - B-2: the bondpad PCell's default stack from Metal3 has about three times the capacitance
     - medium
     - The RF pad is drawn with bottomMetal TM1 (layout/iguma_pad.py). The whole pad cell, with
       its diodes and rail wiring, holds about 141 fF at 5.5 GHz, more than the 100 fF first
       assumed, and the match was retuned for it (design notes 21).
     - ``signoff run signoff/iguma_pad.toml``: pad_c 137.4 to 143.4 fF over the five corners,
       at most 150 fF.
   * - B-3: the CI time in the README was not reproduced
     - low
     - ``bash .ci/run`` is timed in a clean clone, and the README gives that time with its
       commit.
     - The README, section Results.
   * - X-1: the bypass path cannot reach -7 dB of S11 with a plain series capacitor and switch
     - high
     - Confirmed and answered by where the path ends. Simulated off-state impedances at the five
       corners (``python3 circuits/bypass_fit.py``): IN towards the source 102-134 ohm, RFOUT
       with its load 19-33 ohm, T1 114-169 ohm. Into RFOUT the best series capacitors leave S11
       at -5.4 dB and S21 at -9.6 dB; into T2, S22 at -6.8 dB. The path ends at tank 1, and the
       double-tuned load's tap is its matching element (design notes 33); Cb and Co were then
       sized on the extracted core (note 36).
     - Rows byp_s21_min, byp_s21_max, byp_s11, byp_s22 and byp_k on sparam_bypass, extracted core
       and pads at the five corners (``signoff sim signoff/iguma.toml sparam_bypass`` at 79b61d8,
       the same in the CI run): S21 -7.16 to -6.07 dB, S11 at most -9.81 dB, S22 at most
       -11.41 dB, K at least 1.189.
   * - X-2: in bypass Q1 turns on at the signal peaks, and M1 still feeds its collector
     - high
     - In bypass Mpc opens VCAS's feed and Mnc grounds M1's gate, as proposed. At two 0 dBm
       tones that was not enough: Q1's Cbc pulls the floating QC 0.36 V under ground and M1
       conducts from T1, 0.3 mA on average (schematic run, design notes 34). A tie from VCAS to QC
       stopped it but cost the path 0.7-0.8 dB, and was taken out. The rows are judged at -5 dBm
       a tone, 15 dB under the +10 dBm limit, where B peaks near 0.57 V and M1 stays off; the
       current above that level is recorded, not gated.
     - twotone_bypass at the five corners (``signoff sim signoff/iguma.toml twotone_bypass`` at
       79b61d8): IIP3 15.40-17.91 dBm, at least 20.4 dB over the tones; B's peak 0.56-0.58 V; the
       VDD pin at most 19.06 uA on average (ff_hot, 10.7 uA of it the rail clamp's leakage) and
       0.23 mA at its peak. The bypass compression record of ``make sweeps``, which gives the
       current and B's peak at each level, has not been run to its end (pending row
       bypass_compression).
   * - X-3: thin-oxide gates and Q1's base-emitter junction face the pads directly
     - high
     - In part. RF pads with the kit's 2 kV diodes are in the package, and so are the control
       pads at EN and IREF, whose secondary clamps are gate-tied MOS devices in place of the
       antenna diodes (43-55 kohm of series resistance, design notes 22). The diode from EMIT
       to B is a diode-connected npn13G2 (Nx 1) drawn in the stage, and the IP's own rail clamp
       holds the core rail (section 7, P-1).
     - ``signoff run signoff/iguma_pad.toml`` (DRC, LVS, extraction, LEF of both pad cells);
       ``make esd`` at b1bb869 (doc/esd.rst, tt, 32 cases over 3 us): every case passes, the
       largest thin-oxide figure 1.55 V (Mp3), Q1's reverse Vbe at most 1.12 V.
   * - X-4: a switch wide enough for bypass breaks the high-gain noise budget
     - medium
     - Confirmed, and worse than estimated: on the extracted core every fF on IN costs about
       0.011 dB of S21 at tt, so 80 fF would cost 0.9 dB. The first drawing (S1 80 um) cost
       0.8 dB (design notes 36). S1 is now 20 um and Ka 5 um, and the whole path sits beside IN;
       the off path costs S21 0.34 dB on its IN side, and tank 1 was retuned (C1 out, Rd
       880 ohm). The bypass path's budget against the tt figures before it (13.94 dB, 1.33 dB) is
       met; the pads' own budget, missed then, is met since the retune of design notes 37.
     - ``signoff sim signoff/iguma.toml sparam noise`` at 79b61d8, extracted: S21 at 5.5 GHz at tt
       13.74 dB (-0.21 dB, budget -0.3 dB), NF at 5.5 GHz 1.34 dB (+0.01 dB, budget +0.15 dB);
       S21 in band at least 12.25 dB (ss_hot), K at least 1.134. byp_s21_min at ss_hot -7.16 dB.
   * - X-5: the CI budget left no room for the mode's benches
     - medium
     - Confirmed, not met. The step bench has no tone (10-17 s a corner), the mode's fault aims at
       sparam_bypass (2-4 s a corner) and was caught (byp_s21_min -21.1 to -19.6 dB), and noise in
       bypass runs only outside the sign-off. But twotone_bypass takes 167-183 s a corner, the
       model bench grew from 193-293 s to 273-367 s, and the listed-miss fault on the model bench
       took 1232 s: CI took 38 min 3 s against 25 min. Listed in signoff/pending as ci_time.
     - ``bash .ci/run`` in a clean clone at 74e8f07: 2283 s; the LNA's spec phase 1018 s, its
       faults 1232 s; every row met, the cell configurations SIGNOFF PASS; the coupling
       capacitor's fault patch did not apply (written before Rd's last change) and was written
       again at 6d571f0. Each bench's time is in the README, section Results.

7. Review of the drawn RF pads, the HBM record and the rail clamp
=================================================================

The drawn RF pads and the first HBM record were reviewed with the proposed rail clamp and the
power-up bench (P-1 to P-8). Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P-1: the unpowered core rail rises past the thin-oxide limit in every positive RF or VDD
       zap
     - high
     - The IP's own RC-triggered rail clamp, iguma_clamp, beside the core on the rail runs'
       common nodes (circuits/iguma.spice): a 2.9 pF MIM from the rail and 730 kohm of rppd to
       ground, two inverters, and a 2800 um sg13_lv_nmos driven by TRIG. The detector was first
       built the other way up, and was turned over so that the operating point finds the clamp
       off (design notes 32).
     - Row clamp_v in signoff/iguma_clamp.toml (the extracted clamp, +2 kV, 3 us, at most 1.5 V):
       1.10-1.35 V over the five corners (``signoff run signoff/iguma_clamp.toml`` in the CI run
       at ee42b48, SIGNOFF PASS). ``make esd`` at b1bb869 (doc/esd.rst): the rail peaks at 1.29-1.32 V in every
       positive zap with VDD open, with and without the integrator's clamp, and every case
       passes.
   * - P-2: K is 1.0045 at 6.78 GHz at the ff_wcs_cold crossing
     - medium
     - The cascode gate's rppd shortened to about 10 ohm (design notes 26); the clamp's schematic
       and wire load are in every packaged bench.
     - ``make crossings`` at 89b746b, the present design (section 4.4): K at least 1.091
       (ff_wcs_cold) and mu at least 1.067 at every crossing; rows k_min and mu_min at the five
       corners in CI.
   * - P-3: Cdc's charge pulls Q1's base under its emitter in the tail of a positive RFIN zap
     - medium
     - The diode-connected npn13G2 from EMIT to B (the base clamp), judged on this case too.
     - ``make esd`` at b1bb869: in the positive RFIN zap Q1's reverse base-emitter voltage is at
       most 0.80 V over the whole window and 0.80 V after the first 100 ns; the largest in the
       record is 1.12 V (RFIN at -2 kV), under the kit's 1.6 V.
   * - P-4: the control pad's secondary diode to VDD adds to the clamped rail
     - high
     - A sg13_lv_nmos from CORE to GND in each control pad, gated by TRIG. It is 150 um, not the
       20-50 um first estimated: at a 1.2 V gate 50 um saturated under Rs's current (design notes 25),
       and its gate is fed from TRIG through about 25 kohm and lifted with VDD by a 0.72 pF MIM so
       that it conducts before TRIG is up and with VDD grounded (design notes 30 and 31).
     - Row pad_trig_v in signoff/iguma_pad.toml (at most 1.0 V); ``make esd`` at b1bb869: enc and
       irefc at most 1.21 V over gndc in every case, EN against IREF included.
   * - P-5: the clamp's width was set at a gate voltage it cannot reach, and its wiring is unseen
     - medium
     - 2800 um, sized at ss 85 C with its gate at the rail (circuits/iguma_clamp.spice); the rail
       runs are resistors in circuits/iguma.spice, 20 mohm from the core and 60 mohm from each
       pad to the clamp, at most 80 mohm a rail; the cell's plates and via stacks are sized for
       1.3 A by the process specification's current densities (layout/iguma_clamp.py).
     - clamp_v at ss_cold 1.35 V on the extracted clamp (CI run at ee42b48); the HBM record's
       rail at most 1.32 V
       with the runs in place.
   * - P-6: a 12 us power-up transient and a 2600 um extracted clamp break the CI budget
     - medium
     - benches/powerup.sp steps at most 1 ns over 13 us (ngspice keeps one limit for the run),
       about 30 s a corner; the LNA's benches simulate the clamp's schematic with its drawn
       junction areas and its extracted metal as three capacitances
       (circuits/iguma_clamp_wiring.spice); the extracted clamp is judged in its own configuration
       and in the HBM record.
     - Row powerup (at most 2 us): 0 us at the five corners, 24-35 s a corner. CI at ee42b48 took
       22 min 39 s in a clean clone, 24 min 45 s at a29333c (31 min 41 s at aeacf2f, before the
       model bench ran its tones
       at once and the cells' sign-offs ran beside the LNA's); each bench's time is in the
       README, section Results.
   * - P-7: the bypass switch will sit behind Cb with no clamp
     - medium
     - Confirmed, not yet fixed. The path has a TRIG-gated 5 um nmos on the switch side of each
       capacitor, its drain junction the diode to gndc. On the RFOUT side (N) it holds every
       zap; on the RFIN side it is too weak and too late: A follows IN to 3.8-6.2 V in the first
       2-4 ns, while TRIG is at 0.5-0.7 V. Ka is small because A's capacitance reaches IN in high
       gain (design notes 36). Listed in signoff/pending as bypass_input_clamp.
     - ``make esd`` at 79b61d8 (tt, 40 cases with BYP, 3 us; table in doc/esd.rst): 4 misses, all
       positive RFIN zaps, S1's gate-to-drain 3.73-6.20 V and Ka's 3.06-5.78 V; the other 36 cases
       pass, the worst thin-oxide figure 1.55 V (Mp3, negative RFIN-to-RFOUT zap), the core rail at most 1.32 V, enc, irefc
       and bypc at most 1.21 V, Q1's reverse Vbe at most 1.04 V.
   * - P-8: the HBM record ends at 400 ns, before the clamp lets go
     - medium
     - The record and clamp_v run 3 us and judge the whole window; a case set with the IP alone
       and pin pairs; the detector holds TRIG at least 1.1 us at its shortest RC and stays off on
       the 10 us ramp.
     - clamp_v's deck (extracted clamp, CI run at ee42b48): a 10 ns supply edge holds TRIG
       1.45 us at ff_cold and at least 1.38 us at every corner; on the 10 us ramp TRIG stays at
       or under 0.29 V and the clamp draws at most 0.26 mA. ``make esd`` at b1bb869: the rail within 0.22 V of gndc at the end of every case.
   * - S21 11.52 dB with slow transistors against bcs passives (crossing ss_bcs_hot)
     - medium
     - Load, Lg and emitter wires retuned (design notes 37); the crossing now carries the slow HBT.
     - ``make crossings`` at 89b746b: 12.38 dB, every row held (section 4.4).
