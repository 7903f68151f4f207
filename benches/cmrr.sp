eng_afe cmrr: common-mode rejection at 1 kHz, high range
* One AC run with the differential source, one with the common-mode source (both inputs
* together through their 200 ohm). signoff runs it once for each mismatch sample.
* Writes cmrr_dm.txt and cmrr_cm.txt; engafe.post cmrr prints adm_db, acm_db and cmrr_db.
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd dd 0 dc 0 ac 1
Vcm cm 0 dc 0 ac 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe
* Each analysis after the first is preceded by an op: after an AC analysis ngspice's
* next operating point could start from the AC solution, and Newton then failed
* (loop_gain at fast_cold, second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 900 1100
wrdata cmrr_dm.txt v(out)
alter vd ac=0
alter vcm ac=1
op
ac lin 3 900 1100
wrdata cmrr_cm.txt v(out)
.endc
.end
