eng_afe records_noise: the behavioural model's noise density on the records' drive
* ---------------------------------------------------------------------------------------
* records_noise.sp  input- and output-referred noise of the model
* ---------------------------------------------------------------------------------------
* run.inc as for records.sp; the density sizes the records' seeded input noise.
.include run.inc
.include benches/include/drive.spice

* the model has no IBIAS pin: 1 Mohm to VSS takes the bench's 1 uA
Rbias ibias 0 1meg

Vd    dd 0 dc 0 ac 1
Vcm   cm 0 dc 0
Vrng  rng_s 0 dc {rng}
Nafe  inp inn out range vdd 0 engafe

* referred to the differential source Vd, the two 200 ohm resistors making noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vd dec 20 0.1 100k
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
