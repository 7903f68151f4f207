eng_afe powerup: the whole circuit from zero charge to its own operating state
* ---------------------------------------------------------------------------------------
* powerup.sp  power-up that gives each run its start values
* ---------------------------------------------------------------------------------------
* engafe.bench runs it before every whole-circuit bench on the run's own header and
* netlist; the block-level node voltages at the moment fast-settle has ended (FS below
* 0.15 V and FSB above 2.7 V, 15.2-15.8 ms with mismatch) become that run's .nodeset
* lines. It stops there, before the gain stage's delayed release (16.8-17.1 ms at the
* fast corners), an edge where Newton diverged in some mismatch samples; the gain stage's
* logic takes no start value, and with the aids its reset state and its released state
* are the same DC circuit. The benches' operating-point aids stay closed throughout, so
* the end state is the aided circuit's own: Newton then starts next to the solution it
* must find. The start-up bench is the unaided power-up.
.include spice/eng_afe.spice
.include benches/include/dcaid.spice
.include benches/include/aid_tran.spice
Vaidctl aidctl 0 dc 1
Vdd   vdd   0 pwl(0 0 1m {vdd})
* IBIAS ramps with VDD, with a real source's compliance to VDD (see include/drive.spice)
Bibias vdd ibias i = 1u*min(time/1m, 1)*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Rsp   0     inp 200
Rsn   0     inn 200
Vrng  rng_s 0 pwl(0 0 1m {vdd})
Rrng  rng_s range 10k
Cl    out   0 5p
Xdut  vdd 0 inp inn out range ibias eng_afe

.control
set num_threads=1
set filetype=ascii
save all
stop when time gt 14m when v(xdut.xcore.fs) lt 0.15 when v(xdut.xcore.fsb) gt 2.7
tran 10u 25m 14m 10u uic
write powerup.raw
.endc
.end
