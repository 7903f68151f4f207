eng_afe cmwin: 1 kHz gain with the input common mode stepped by -150 mV and by +150 mV
* ---------------------------------------------------------------------------------------
* cmwin.sp  gain after input common-mode steps of -+150 mV
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 pwl(0 1 1n 0)
.include benches/include/nodeset.spice
.option method=gear reltol=1e-4
.param cmstep=-0.15

* 20 uV-peak tone, high range
Vd      dd 0 dc 0 sin(0 20u 1k)
* Common-mode step at t = 0 (1 us edge) from the operating point at 0. Near stimulation
* the electrode's common mode moves by +-150 mV, and through the input capacitors the
* whole stack's gates follow it for seconds.
Vcm     cm 0 pwl(0 0 1u {cmstep})
Vrng    rng_s 0 dc {vdd}
Xdut    vdd 0 inp inn out range ibias eng_afe

* the post script fits the tone over 15-25 ms
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* -150 mV
save out
tran 5u 25m 0 10u
wrdata cmwin_minus.txt v(out)

* +150 mV
alterparam cmstep=0.15
reset
save out
tran 5u 25m 0 10u
wrdata cmwin_plus.txt v(out)
.endc
.end
