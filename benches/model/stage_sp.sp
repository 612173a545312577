Iguma model fit: S-parameters of the stage at B, QC, T1 and M1's gate inside the extracted core
* ----------------------------------------------------------------------------------------------
* stage_sp.sp: four ports on the stage inside the core
* ----------------------------------------------------------------------------------------------
* The model bench runs this deck in its own folder, beside the files that it includes: the
* corner's header, the probed core (as extracted, or with Q1 or M1 taken out) and fit.param.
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

* ---- core, emitter grounded ------------------------------------------------------------------
* L1's and L2's DC paths stand in as ideal feeds; the terminations cancel in the de-embedding.
VEM    emit    0     0
LT1    vdd     t1    1u
LT2    vdd     t2    1u
RIN    in      0     50
ROUT   rfout   0     50
XCORE  in emit t1 t2 rfout en iref byp trig vdd 0  b qc g1 vcas  iguma_core_probed

* ---- ports -----------------------------------------------------------------------------------
VP1    p1      0     dc 0 ac 1 portnum 1 z0 50
VP2    p2      0     dc 0 ac 1 portnum 2 z0 50
VP3    p3      0     dc 0 ac 1 portnum 3 z0 50
VP4    p4      0     dc 0 ac 1 portnum 4 z0 50
CP1    p1      b     1u
CP2    p2      qc    1u
CP3    p3      t1    1u
CP4    p4      g1    1u

.options method=gear reltol=1e-4

.control
op
print v(b) v(qc) v(g1) v(t1) i(vem) i(lt1)

sp lin 23 1e9 12e9 0
set wr_singlescale
set wr_vecnames
wrdata stage_sp.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
