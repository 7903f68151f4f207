eng_afe settle: a range change with the input at rest, both directions
* ---------------------------------------------------------------------------------------
* settle.sp  output settling after a range change
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 pwl(0 1 1n 0)
.include benches/include/nodeset.spice
.option method=gear reltol=1e-4

* RANGE changes at t = 0 through 10 kohm with 1 us edges: high to low, then (rdir=1)
* low to high
.param rdir=0
Vd      dd 0 dc 0
Vcm     cm 0 dc 0
Vrng    rng_s 0 pulse({vdd*(1-rdir)} {vdd*rdir} 0 1u 1u 1 2)

* Timestep guide (bench only, on a dummy node): a pulse train whose edges are breakpoints
* holds the step near 2.5 us for the first 3 ms, through the range edge and the gain
* stage's ~1 ms reset. Without it the transient stalled ("timestep too small") at the
* reset's release at tt and fast_hot.
Vtg1    tg1 0 pulse(0 1 0 1u 1u 3u 10u 300)
Rtg1    tg1 0 1meg
Xdut    vdd 0 inp inn out range ibias eng_afe

* OUT, the gain stage's output GO and its reference VREF over 200 ms; GO must stay in its
* linear range
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high to low
save out xdut.go xdut.xcore.vref
tran 20u 200m 0 200u
let go=v(xdut.go)
let vref=v(xdut.xcore.vref)
wrdata settle_to_low.txt v(out) go vref

* low to high
alterparam rdir=1
reset
save out xdut.go xdut.xcore.vref
tran 20u 200m 0 200u
let go=v(xdut.go)
let vref=v(xdut.xcore.vref)
wrdata settle_to_high.txt v(out) go vref
.endc
.end
