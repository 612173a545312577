* iguma_stage: the gain stage, Q1 (npn13G2 common emitter) under M1 (sg13_lv_nmos cascode).
* Hand-written. Ports: B base, EMIT emitter (to the degeneration bond wires), T1 cascode drain
* (tank 1), VCAS cascode gate bias, GND substrate and local ground.
*
* Q1 is 11 repeated units of npn13G2 Nx=5 (never m=, so each unit draws its own mismatch):
* 55 emitter units against the Nx=1 replica in iguma_bias give 55 x 100 uA = 5.5 mA at equal
* current density (Is scales with Nx). 0.1 mA per Nx keeps Vbe low (0.79 V at tt) for headroom
* under the cascode; gm = 5.5 mA / 26 mV = 0.21 S and Q1's own Cin, about 0.59 pF, set the input
* match with Le (design notes, 1).
.subckt iguma_stage B EMIT T1 VCAS QC GND
XQ1a QC B EMIT GND npn13G2 Nx=5
XQ1b QC B EMIT GND npn13G2 Nx=5
XQ1c QC B EMIT GND npn13G2 Nx=5
XQ1d QC B EMIT GND npn13G2 Nx=5
XQ1e QC B EMIT GND npn13G2 Nx=5
XQ1f QC B EMIT GND npn13G2 Nx=5
XQ1g QC B EMIT GND npn13G2 Nx=5
XQ1h QC B EMIT GND npn13G2 Nx=5
XQ1i QC B EMIT GND npn13G2 Nx=5
XQ1j QC B EMIT GND npn13G2 Nx=5
XQ1k QC B EMIT GND npn13G2 Nx=5
* M1, cascode: 256 um / 0.25 um in 64 fingers of 4 um. Wide so that Vgs at 5.5 mA stays near
* threshold, and 0.25 um rather than the minimum 0.13 um because the kit's nmos has a reverse
* short-channel effect: at ss -40 C its Vgs is 63 mV lower at 0.25 um (0.65 V against 0.71 V).
* Q1's Vce = VCAS - Vgs with VCAS at vdd, so this holds Q1's Vbc at +0.37 V at ss_cold, inside
* DR-10's +0.4 V, where 0.13 um gave +0.44 V (design notes). The longer gate costs 0.2 dB of S21.
XM1 T1 G1 QC GND sg13_lv_nmos w=256u l=0.25u ng=64
* Rg, gate resistor: 12 ohm (rppd 20 um x 0.77 um, 0.04 square plus contacts). Small, so that the
* gate stays an RF ground against M1's Cgd: 100 ohm let T1's swing reach the base through the
* gate, QC and Q1's Cbc, and K fell below 1 (design notes). It still damps the gate loop of M1
* with the VCAS decoupling's MIM and wiring (DR-2, DR-3).
XRg VCAS G1 GND rppd w=20u l=0.77u
* M1 spread over about 120 um of Metal2/3.
.ends iguma_stage
