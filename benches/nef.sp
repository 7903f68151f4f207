eng_afe nef: noise efficiency factor at typical, source excluded (stretch row)
* ---------------------------------------------------------------------------------------
* nef.sp  noise and supply current for the noise efficiency factor
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice

* noiseless source resistors
.param srcnoise=0

Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* total supply current, IBIAS included, at the same operating point
op
let idd=-i(vdd)
wrdata nef_op.txt idd

* input-referred noise; the post script takes BW 3.8 kHz and UT at SIGNOFF_TEMP
noise v(out) vd dec 20 10 100k
setplot noise1
wrdata nef_noise.txt inoise_spectrum
.endc
.end
