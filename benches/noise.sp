eng_afe noise: input-referred noise density and its 200 Hz-4 kHz integral, high range
* ---------------------------------------------------------------------------------------
* noise.sp  input-referred noise, source resistors included
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe

* referred to the differential source Vd, the two 200 ohm resistors making noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vd dec 20 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
