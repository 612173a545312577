# Iguma design notes

Each design failure met while building Iguma, with its cause and its fix, in the order met.
Figures are from `signoff sim signoff/iguma.toml BENCH --corner tt` on the schematic unless named.

## 1. The planned base-emitter MIM (Cex) cut the input's real part to a quarter
- Seen: first whole-circuit sparam at tt, S11 -4.4 dB at 5.5 GHz, Zin(RFIN) 12.6 + j3.3 ohm.
- Cause: Re(Zin) = gm Le / Cbe only counts the capacitance across which gm acts; Cex (0.6 pF) adds
  to Cin without adding gm, and Q1's extrinsic base-collector capacitances (Nx 5 units at 0.1 mA
  per Nx, about 11 fF a unit) shunt the input as well. A stage-alone bench gave Re(Zin) 33.6 ohm
  with Le 0.19 nH and no Cex, and about half that with it.
- Fix: Cex removed; Cin is Q1's own (about 0.59 pF), resonated by Lg 1.15 nH and Le 0.19 nH through a
  6 pF Cdc. Re(Zin) is then about 34 ohm (S11 -13.7 dB at tt), well inside the -7 dB row, and the
  input Q about 0.6. The architecture's Cex and its Cin near 1 pF do not hold for this stage.

## 2. The cascode gate resistor closed a feedback loop: K fell to 0.29
- Seen: with Rg = 100 ohm between VCAS and M1's gate, Re(Zin) stayed near 13 ohm even with Cex gone,
  and K fell to 0.29 at 3.6 GHz (mu -0.34).
- Cause: through 100 ohm M1's gate is no RF ground; T1's swing couples through M1's Cgd to the gate,
  the source QC follows, and Q1's Cbc carries it to the base. Below tank 1's resonance T1 is
  inductive, and the loop shows the input a negative resistance: the classic cascode instability.
- Fix: Rg 12 ohm (rppd 20 um wide) and the VCAS decoupling MIM (2.4 pF) placed in the core beside M1.
  K is at least 2.5 at every corner, and the kick bench rings down by more than 60 dB.

## 3. mu at 1.0001 below the band
- Seen: first whole `signoff run`: mu_min 1.0001 at 0.1 GHz, ff_cold; met, but by rounding.
- Cause: with S21 near zero, mu tends to 1/|S22|, and below the band the output tap (Ct1 in series,
  Ct2 to ground) leaves RFOUT almost open and lossless, so |S22| was 0.9999.
- Fix: Ro, 2 kohm rppd from RFOUT to the core's ground: a DC path for the output pad and enough loss
  below the band. mu_min is then 1.016 at tt (at 20 GHz), for 0.1 dB of gain in band.

## 4. The cascode-gate feed failed the kick row without ringing
- Seen: kick at tt, ring_db -3.7 dB on VCAS with the placeholder's 5 kohm VCAS feed.
- Cause: not an oscillation: the 20 fC kick discharges the 2.4 pF VCAS MIM and the 5 kohm feed
  restores it with a 12 ns time constant, still 66 % of the peak 5 ns later.
- Fix: VCAS fed through about 190 ohm (0.5 ns), still a low-pass at 350 MHz against supply ripple;
  ring_db -67 dB worst over the corners.

## Tool traps met (not design failures)
- ngspice's `wrs2p` writes nothing, silently, unless the deck has `.csparam Rbase=50`.
- A `save` line in an `.sp` deck drops the S-parameter vectors; the sparam deck saves everything.
- signoff sim empties its run folder on every call; a copy of the folder needs the
  build/signoff/*/spice/.spiceinit beside it to run again by hand.
