eng_afe tone: the whole circuit amplifies a 1 kHz, 20 uV-peak differential tone, high range
* ---------------------------------------------------------------------------------------
* tone.sp  1 kHz tone through the whole circuit
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 pwl(0 1 1n 0)
.include benches/include/nodeset.spice
.option method=gear reltol=1e-4

* tone from t = 0
Vd      dd 0 dc 0 sin(0 20u 1k)
Vcm     cm 0 dc 0
Vrng    rng_s 0 dc {vdd}
Xdut    vdd 0 inp inn out range ibias eng_afe

* the post script fits 15-25 ms, after the 1.6 ms output high-pass has settled
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 5u 25m 0 10u
wrdata tone.txt v(out)
.endc
.end
