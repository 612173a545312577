# Iguma: design-review findings and what answers them

Two reviews read the plan before any circuit: the design review of the architecture (DR-1 to
DR-11) and a second review of the plan and the specification (cases 1 and 2). Each finding is
listed with the test or run that answers it, or as open with the part that will answer it.
Unless named otherwise, figures are from the whole sign-off run that CI makes, `make test`
(`signoff run signoff/iguma.toml`) at commit ce03c0b, on the schematic with estimated wire
loads, with the corner named; per-corner values are in build/signoff/iguma/spec/ of that run. The
same run in a clean clone at commit 2fb76c8 gave the same figures.

## Design review of the architecture

| finding | answered by | run or test, figure | status |
|---|---|---|---|
| DR-1 NF read low by up to 0.2 dB (source temp=) | noise bench: source and load `noisy=0`, no `temp=` on resistors, F = 1 + N_out / (4 k 290 Rs abs(H)^2) in iguma/measure.py | `pytest tests/test_measure.py`: a 6 dB matched pad at 85 C (tests/cases/pad_noise.sp, run in ngspice) gives 6.7039 dB against 1 + (L-1) 358.15/290 = 6.7040 dB; the same pad with a noisy load reads 9.82 dB | answered |
| DR-2 benches judged the LNA on a ground the package does not have | `iguma` holds Le, the six ground downbonds and the VDD wire; both ports return to the package ground; ngspice's GND alias turned off (`no_auto_gnd`), which had merged the core's ground with the reference (design notes 5); VCAS decoupling returned to Q1's emitter; Ct2 sized with its return | sparam at ff_cold with the package: K 1.526, mu 1.088, S21 17.05-17.24 dB; K at least 1.316 (ss_cold) and mu at least 1.068 over the corners; row core_ground: the core's ground moves 25.1-25.4 mV during the T1 kick at every corner | answered |
| DR-3 K and mu cannot show an internal oscillation | kick bench (20 ps kicks into T1 and VCAS), row ring at most -40 dB at every corner; loop bench for the bias block's own loop, row bias_loop | ring_db -67.15 dB worst (ss_hot), -69.99 dB at tt; ring_bias_db -84.19 dB worst (ss_hot) | answered |
| DR-4 EN low left IREF open | EN low shunts the IREF pin to ground (nmos switch in iguma_bias); benches feed IREF from an sg13_lv_pmos mirror with the ideal 100 uA on its diode side only; power counts the VDD-pin and IREF currents | enable bench: iref_off_v 0.031-0.046 V, iref_on_v 0.489-0.722 V over the corners (0.618 V at ss_cold, with the bench mirror's 1.14 V supply); power_mw 6.79 mW at tt | answered |
| DR-5 the input budget contradicted itself | Le 0.217 nH as three parallel emitter downbonds with their mutual inductance (circuits/bondwires.py), Q1's own Cin (about 0.59 pF; the planned Cex was dropped, design notes 1) | sparam: S11 at most -8.62 dB (ss_hot), -10.16 dB at tt; S21 at 5.5 GHz 16.17 dB at tt. The Le +-20 % crossing is not run yet (signoff/pending: crossings) | answered; crossing open |
| DR-6 S21 at ss_hot fell below 12 dB on the plan's budget | a passband flatter and wider than budgeted (ripple 0.25 dB in band at tt), so the MIM shift at wcs costs little; the ss_hot loss is its own line in the budget | sparam at ss_hot: S21 14.31-14.88 dB in band, 2.3 dB above the row; function at ss_hot 14.59 dB. The centre gain at tt, 16.17 dB, is 0.33 dB under the architecture's 16.5 dB budget line; the rows hold | answered |
| DR-7 nothing checked the model's nonlinearity | the Verilog-A model with polynomial base and collector currents and re, and the transistor two-tone record of `make sweeps` | not built yet (issue 3; signoff/pending: iip3, model_s21, sweeps) | open |
| DR-8 the model fit could not reach the stage in the extracted core | labels B, QC and VCAS on metal in the drawn core's top cell | not built yet (the layout, issue 2 of the plan; signoff/pending: layout) | open |
| DR-9 the settling budget ignored the exponential | enable bench at ss_cold first; base-path poles estimated by hand in iguma_bias.spice (node B about 20-35 ns, the replica's base-resistor tail 26 ns, the IREF node 1 ns) | enable at ss_cold: settle_us 0.232 us; at most 0.232 us over the corners (row settle at most 1 us) | answered |
| DR-10 headroom at ss_cold on the HBT model's edge | VCAS at vdd; M1 256 um / 0.25 um, whose Vgs is 63 mV lower than at 0.13 um (design notes 7) | enable at ss_cold: vbc_q1_v 0.373 V (budget at most +0.4 V); 0.187 V at tt | answered |
| DR-11 CI time | Q1 as 11 units of Nx 5; function bench step T/32 (5.68 ps), only RFOUT saved from 0.999 us; one analysis a bench | `bash .ci/run` in a clean clone at commit ce03c0b: 2 min 1 s in all on this machine's 8 cores (budget 30 min), of which the sign-off's spec check took 110 s | answered |

## Second review of the plan and the specification

| case | what was done | run or test, figure | status |
|---|---|---|---|
| 1. No row held S22, so the load could pass far from 50 ohm | project row s22_max (at most -10 dB from 5.15 to 5.85 GHz, every corner) in signoff/iguma.toml; the load is doubly terminated: Rd (about 700 ohm rppd) damps tank 1, and the tap and coils were sized for S22 and ripple together (circuits/load_fit.py, then trimmed on the whole circuit); Rd's share of the signal is in the gain | sparam: s22_max_db -11.19 dB worst (ss_cold), -12.50 dB at tt; ripple at most 0.56 dB | fixed |
| 2. The coupling of the emitter and ground downbonds cancels part of Le | placement fixed in circuits/iguma.spice: emitter downbonds on the west edge, ground downbonds on the north and south edges near the east corners, all perpendicular to the emitter wires and at least 0.5 mm away; k = 0.02 a pair as an allowance, in the netlist | sparam at tt with the 18 emitter-to-ground K lines of iguma.spice set to 0, 0.02 and 0.18 (`signoff sim signoff/iguma.toml sparam --corner tt --samples 0` on the circuit of commit ce03c0b, then its deck edited by hand; 0.18 stands for wires side by side): S21 at 5.5 GHz 16.11, 16.17 and 16.53 dB, Re(Zin) 28.05, 28.12 and 27.25 ohm, so the placement keeps Le less M within a few per cent of Le. The model LNA's part (IIP3 with the mutual inductance) is not built yet (signoff/pending: model_le_gnd_mutual) | fixed in the circuit; model part not built yet |
