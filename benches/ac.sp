eng_afe ac: gain at 1 kHz and -3 dB points, high and low range
* Small-signal AC from the operating point of each range (RANGE at VDD, then at VSS).
* Writes ac_high.txt and ac_low.txt (v(out) for 1 V of differential source) and
* ac_op.txt (the aided operating point's stack source nodes and GO, high range);
* engafe.post ac prints gain_high_db, flo_high_hz, fhi_high_hz, the same for low, and
* op_itop_v, op_sn1_v .. op_sn3_v, op_go_v, to hold against the start-up bench's state.
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd dd 0 dc 0 ac 1
Vcm cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias eng_afe
* Each analysis after the first is preceded by an op: after an AC analysis ngspice's
* next operating point could start from the AC solution, and Newton then failed
* (loop_gain at fast_cold, second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let itop=v(xdut.xcore.itop)
let sn1=v(xdut.xcore.xstk.sn1)
let sp2=v(xdut.xcore.xstk.sp2)
let sn2=v(xdut.xcore.xstk.sn2)
let sp3=v(xdut.xcore.xstk.sp3)
let sn3=v(xdut.xcore.xstk.sn3)
let go=v(xdut.go)
wrdata ac_op.txt itop sn1 sp2 sn2 sp3 sn3 go
ac dec 20 0.1 1meg
wrdata ac_high.txt v(out)
alter vrng dc=0
op
ac dec 20 0.1 1meg
wrdata ac_low.txt v(out)
.endc
.end
