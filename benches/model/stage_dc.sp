Iguma model fit: the stage's DC currents against its base voltage inside the extracted core
* ----------------------------------------------------------------------------------------------
* stage_dc.sp: base swept about its bias point, emitter grounded
* ----------------------------------------------------------------------------------------------
* Runs in the model bench's folder beside the corner's header, the probed core and fit.param,
* which gives the bias point vb0 of the S-parameter run and the sweeps' ends.
.include header.spice
.include bench_iref.spice
.include core.spice
.include fit.param

* ---- supply, enable and reference ------------------------------------------------------------
VDD    vdd     0     {vdd + supply_step}
VEN    en      0     {vdd + supply_step}
VBY    byp     0     0
VTR    trig    0     0
XREF   iref    vdd   bench_iref
IXTRA  vdd     iref  {iref_step}

* ---- core, emitter grounded, base forced -----------------------------------------------------
* The bias block still feeds B; its current goes to VB, and Q1's base current is read as the
* emitter current less the collector current. VT1 moves T1 against the supply for M1's drain.
VEM    emit    0     0
VT1    vdd     t1    0
VT2    vdd     t2    0
RIN    in      0     50
ROUT   rfout   0     50
VB     b       0     {vb0}
XCORE  in emit t1 t2 rfout en iref byp trig vdd 0  b qc g1 vcas  iguma_core_probed

* Gmin steps of a third, as in the package's benches: at ff_hot the second sweep's return to its
* first base voltage failed with ngspice's tenth (design notes 39).
.options method=gear reltol=1e-5 abstol=1e-14 gminfactor=3

* The first sweep is the base alone; the second moves T1 as well, and M1's current is read from
* the emitter's, since Rd then carries current between T1 and the supply.
.control
set wr_singlescale
set wr_vecnames
dc VB $&vb_low $&vb_high 0.5m
wrdata stage_dc.dat v(b) v(qc) v(g1) i(vem) i(vt1)
dc VB $&vb_near_low $&vb_near_high 2m VT1 -0.25 0.25 0.025
wrdata stage_dc_drain.dat v(qc) v(g1) v(t1) i(vem)
.endc
.end
