* iguma_stage: the gain stage, Q1 (npn13G2 common emitter) under M1 (sg13_lv_nmos cascode).
* Hand-written. Ports: B base, EMIT emitter (to the degeneration bond wires), T1 cascode drain
* (tank 1), VCAS cascode gate bias, GND substrate and local ground.
*
* Q1 is 11 repeated units of npn13G2 Nx=5 (never m=, so each unit draws its own mismatch):
* 55 emitter units against the Nx=1 replica in iguma_bias give 55 x 100 uA = 5.5 mA at equal
* current density (Is scales with Nx). 0.1 mA per Nx keeps Vbe low (0.79 V at tt) for headroom
* under the cascode; gm = 5.5 mA / 26 mV = 0.21 S and Cpi near 0.4 pF set the input match.
.subckt iguma_stage B EMIT T1 VCAS GND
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
* M1, cascode: 256 um / 0.13 um in 64 fingers of 4 um. Wide and short so that Vgs at 5.5 mA stays
* near threshold (0.53 V at tt, 0.73 V at ss -40 C): Q1's Vce = VCAS - Vgs with VCAS at vdd (DR-10).
* Its gate capacitance at QC (about 0.3 pF) still puts the QC pole near 40 GHz.
XM1 T1 G1 QC GND sg13_lv_nmos w=256u l=0.13u ng=64
* Rg, gate resistor: damps the gate loop of M1 with the VCAS decoupling and its return inductance,
* the classic cascode oscillation (DR-2, DR-3). 100 ohm: rppd 2 um x 0.77 um.
XRg VCAS G1 GND rppd w=20u l=0.77u
* Estimated wire loads (schematic only; they go when the core is drawn): the row of 11 units and
* M1 spread over about 120 um of Metal2/3.
XCw1 B GND cparasitic c=25f
XCw2 EMIT GND cparasitic c=25f
XCw3 QC GND cparasitic c=20f
XCw4 T1 GND cparasitic c=20f
.ends iguma_stage
