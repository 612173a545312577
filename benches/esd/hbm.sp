Iguma HBM record: one 2 kV human-body-model zap of one pin against the package ground, unpowered
* ----------------------------------------------------------------------------------------------
* hbm.sp: one HBM zap of the packaged LNA
* ----------------------------------------------------------------------------------------------
* iguma/esd.py runs this deck in each case's own folder, beside the files that it includes:
* header.spice and cells.spice from signoff (kit models at the corner, the core and the RF pad),
* package.spice (circuits/iguma.spice less the cells that signoff supplies) and case.spice, which
* sets vzap, ties the network to the zapped pin and the return pin to node 0, ties VDD to node 0
* in the grounded cases, places the integrator's clamp where the case has it, and ties each
* probed net to its node p_NAME by a 0 V source.
.include header.spice
.include cells.spice
.include package.spice
.include case.spice

* ---- HBM network -----------------------------------------------------------------------------
* The standard network: 100 pF charged to vzap, 7.5 uH and 1.5 kohm in series. The relay closes
* at t = 0, which the transient's uic gives from the capacitor's charge. L/R puts the current's
* rise near 10 ns and RC its decay near 150 ns; the inductance holds the peak under vzap/R.
CHBM    hv     0      100p    ic={vzap}
LHBM    hv     hl     7.5u
RHBM    hl     zap    1.5k

* ---- integrator's rail clamp -----------------------------------------------------------------
* The integrator's clamp between the VDD pin and the package ground, a bench element placed by
* case.spice: it breaks down at 1.5 V, over the 1.32 V supply maximum, with 1 ohm on-resistance,
* and conducts forward from ground to VDD as a clamp's body diode does. The kit models nmoscl_2
* only as a gate-grounded nmos without snapback, so it cannot stand in for a clamp in a zap.
.model integrator_clamp D is=1e-14 n=1 rs=1 bv=1.5 ibv=1m

* ---- device ----------------------------------------------------------------------------------
* Pins other than the zapped one and the return, and VDD in the floating cases, are left open.
XDUT    rfin   rfout  en  iref  byp  vdd  gnd  iguma

* ---- analysis --------------------------------------------------------------------------------
* 3 us (20 decay constants) with steps of at most 0.2 ns. The pads' peaks fall in the first
* 30 ns; the charge left on Cdc pulls Q1's base below its emitter later, in the tail, and the
* rail clamp lets go after its detector's time constant, while the network still drives a tail.
.options method=gear reltol=1e-4

.control
set num_threads=1
save rfin rfout en iref byp vdd gnd vzap#branch p_vddc p_gndc p_emit p_t1 p_enc p_irefc
+    p_bypc p_b p_qc p_g1 p_vcas p_bq2 p_g p_x p_enb p_bypb p_vc p_sg1 p_sg2 p_gs p_a p_m p_n
+    p_trig
tran 0.2n 3u 0 0.2n uic

set wr_singlescale
set wr_vecnames
wrdata hbm.dat rfin rfout en iref byp vdd gnd vzap#branch p_vddc p_gndc p_emit p_t1 p_enc
+    p_irefc p_bypc p_b p_qc p_g1 p_vcas p_bq2 p_g p_x p_enb p_bypb p_vc p_sg1 p_sg2 p_gs p_a
+    p_m p_n p_trig
.endc
.end
