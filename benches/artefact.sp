eng_afe artefact: a differential or common-mode stimulation artefact, with and without it
* ---------------------------------------------------------------------------------------
* artefact.sp  recovery from a stimulation artefact on transistors
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 pwl(0 1 1n 0)
.include benches/include/nodeset.spice
.option method=gear reltol=1e-4

* one monophasic pulse on the differential input, the common mode or both; engafe/artefact.py
* gives art_at, art_dd, art_cm, art_pulse, art_edge (the records' own artefact) and art_rng
* (the RANGE level as a fraction of VDD); art_on takes the pulse away for the reference
.param art_on=1
Vd      dd 0 pwl(0 0 {art_at} 0 {art_at+art_edge} {art_on*art_dd}
+                {art_at+art_pulse} {art_on*art_dd} {art_at+art_pulse+art_edge} 0)
Vcm     cm 0 pwl(0 0 {art_at} 0 {art_at+art_edge} {art_on*art_cm}
+                {art_at+art_pulse} {art_on*art_cm} {art_at+art_pulse+art_edge} 0)
Vrng    rng_s 0 dc {art_rng*vdd}
Xdut    vdd 0 inp inn out range ibias eng_afe

* the artefact, then the same run at rest as its reference
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save out xdut.go xdut.xcore.vref
tran 5u 50m 0 10u
let go=v(xdut.go)
let vref=v(xdut.xcore.vref)
wrdata artefact.txt v(out) go vref

alterparam art_on=0
reset
save out xdut.go xdut.xcore.vref
tran 5u 50m 0 10u
let go=v(xdut.go)
let vref=v(xdut.xcore.vref)
wrdata artefact_rest.txt v(out) go vref
.endc
.end
