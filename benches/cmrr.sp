eng_afe cmrr: common-mode rejection at 1 kHz, high range
* ---------------------------------------------------------------------------------------
* cmrr.sp  common-mode rejection of one mismatch sample
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice

* differential source first, then the common-mode one (both inputs through their 200 ohm)
Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0 ac 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe

* An op precedes each later analysis: after an AC analysis ngspice's next operating point
* could start from the AC solution, and Newton then failed (loop_gain at fast_cold,
* second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential
ac lin 3 900 1100
wrdata cmrr_dm.txt v(out)

* common mode
alter vd ac=0
alter vcm ac=1
op
ac lin 3 900 1100
wrdata cmrr_cm.txt v(out)
.endc
.end
