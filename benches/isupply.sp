eng_afe isupply: idle supply current from a transient, IBIAS included
* ---------------------------------------------------------------------------------------
* isupply.sp  idle supply current, input at rest
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 pwl(0 1 1n 0)
.include benches/include/nodeset.spice
.option method=gear reltol=1e-4

* input at rest, high range
Vd      dd 0 dc 0
Vcm     cm 0 dc 0
Vrng    rng_s 0 dc {vdd}
Xdut    vdd 0 inp inn out range ibias eng_afe

* 5 ms from the operating point; the post script averages from 1 ms on
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch
tran 10u 5m 0 50u
let idd=-i(vdd)
wrdata isupply.txt idd
.endc
.end
