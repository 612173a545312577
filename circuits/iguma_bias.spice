* iguma_bias: first placeholder of the bias mirror with enable (to be replaced by its own first cut).
.subckt iguma_bias IREF EN B VCAS VDD GND
XMp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn ENB EN GND GND sg13_lv_nmos w=0.5u l=0.13u
XMsh IREF ENB GND GND sg13_lv_nmos w=2u l=0.13u
XQ2 IREF BQ2 GND GND npn13G2 Nx=1
XR2 IREF BQ2 GND rhigh w=0.5u l=60u
XRb IREF B GND rppd w=1u l=11u
XCi IREF GND cap_cmim w=20u l=20u
XRc VDD VCAS GND rppd w=2u l=1.2u
.ends iguma_bias
