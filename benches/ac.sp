eng_afe ac: gain at 1 kHz, -3 dB points and supply rejection, high and low range
* ---------------------------------------------------------------------------------------
* ac.sp  gain, band edges and supply rejection in both ranges
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice

* 1 V of differential source, high range
Vd   dd 0 dc 0 ac 1
Vcm  cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe

* An op precedes each later analysis: after an AC analysis ngspice's next operating point
* could start from the AC solution, and Newton then failed (loop_gain at fast_cold,
* second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* aided operating point, held against the start-up bench's state
op
let itop=v(xdut.xcore.itop)
let sn1=v(xdut.xcore.xstk.sn1)
let sp2=v(xdut.xcore.xstk.sp2)
let sn2=v(xdut.xcore.xstk.sn2)
let sp3=v(xdut.xcore.xstk.sp3)
let sn3=v(xdut.xcore.xstk.sn3)
let go=v(xdut.go)
wrdata ac_op.txt itop sn1 sp2 sn2 sp3 sn3 go

* high range, then VDD to OUT with the same sweep (RANGE, a CMOS high, rides on VDD)
ac dec 20 0.1 1meg
wrdata ac_high.txt v(out)
alter vd acmag=0
alter vdd acmag=1
alter vrng acmag=1
op
ac dec 20 0.1 1meg
wrdata ac_high_supply.txt v(out)

* low range, the same two
alter vrng dc=0
alter vrng acmag=0
alter vd acmag=1
alter vdd acmag=0
op
ac dec 20 0.1 1meg
wrdata ac_low.txt v(out)
alter vd acmag=0
alter vdd acmag=1
op
ac dec 20 0.1 1meg
wrdata ac_low_supply.txt v(out)
.endc
.end
