eng_afe loop_cmfb: phase margin of each stacked pair's common-mode loop (Tian's method)
* ---------------------------------------------------------------------------------------
* loop_cmfb.sp  return ratio of each CMFB loop by Tian's method
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/open.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd   dd 0 dc 0
Vcm  cm 0 dc 0
Vrng rng_s 0 dc {vdd}

* the three CMFB loops brought out, the gain stage's loop closed (GO to FB)
Xdut vdd 0 inp inn out range ibias a1 a2 a3 b1 b2 b3 go go eng_afe_open

* Loop k breaks between the amplifier's output CMOk (ak) and the series device's gate SGk
* (bk): Vik gives v(b) - v(a) and Iik injects into b. A loop whose two sources are at
* ac 0 stays closed.
Vi1  b1 a1 dc 0 ac 0
Ii1  0  b1 dc 0 ac 0
Vi2  b2 a2 dc 0 ac 0
Ii2  0  b2 dc 0 ac 0
Vi3  b3 a3 dc 0 ac 0
Ii3  0  b3 dc 0 ac 0

* An op precedes each later analysis: after an AC analysis ngspice's next operating point
* could start from the AC solution, and Newton then failed (loop_gain at fast_cold,
* second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop 1
alter vi1 ac=1
ac dec 20 1 100meg
let vb=v(b1)
let ivi=i(vi1)
wrdata loop_cmfb1_v.txt vb ivi
alter vi1 ac=0
alter ii1 ac=1
op
ac dec 20 1 100meg
let vb=v(b1)
let ivi=i(vi1)
wrdata loop_cmfb1_i.txt vb ivi

* loop 2
alter ii1 ac=0
alter vi2 ac=1
op
ac dec 20 1 100meg
let vb=v(b2)
let ivi=i(vi2)
wrdata loop_cmfb2_v.txt vb ivi
alter vi2 ac=0
alter ii2 ac=1
op
ac dec 20 1 100meg
let vb=v(b2)
let ivi=i(vi2)
wrdata loop_cmfb2_i.txt vb ivi

* loop 3
alter ii2 ac=0
alter vi3 ac=1
op
ac dec 20 1 100meg
let vb=v(b3)
let ivi=i(vi3)
wrdata loop_cmfb3_v.txt vb ivi
alter vi3 ac=0
alter ii3 ac=1
op
ac dec 20 1 100meg
let vb=v(b3)
let ivi=i(vi3)
wrdata loop_cmfb3_i.txt vb ivi
.endc
.end
