eng_afe loop_cmfb: phase margin of each stacked pair's common-mode loop (Tian's method)
* eng_afe_core with its three CMFB loops brought out; loop k is broken between the
* amplifier's output CMOk (node a) and the series device's gate SGk (node b) by a
* zero-volt source Vik (v(b) - v(a)) and a current source Iik into b, the other two loops
* closed by their own zero-volt sources; the gain stage's loop is closed (GO to FB).
* For each k: one AC run with Vik ac 1, one with Iik ac 1. Writes loop_cmfbK_v.txt and
* loop_cmfbK_i.txt (vb = v(b), ivi = i(Vik)); engafe.post loop_cmfb prints pmK_deg, fcK_hz.
.include spice/eng_afe.spice
.include benches/include/drive.spice
.include benches/include/open.spice
.include benches/include/dcaid.spice
.include benches/include/aid_ac.spice
.include benches/include/nodeset.spice
Vd dd 0 dc 0
Vcm cm 0 dc 0
Vrng rng_s 0 dc {vdd}
Xdut vdd 0 inp inn out range ibias a1 a2 a3 b1 b2 b3 go go eng_afe_open
Vi1 b1 a1 dc 0 ac 0
Ii1 0 b1 dc 0 ac 0
Vi2 b2 a2 dc 0 ac 0
Ii2 0 b2 dc 0 ac 0
Vi3 b3 a3 dc 0 ac 0
Ii3 0 b3 dc 0 ac 0
* Each analysis after the first is preceded by an op: after an AC analysis ngspice's
* next operating point could start from the AC solution, and Newton then failed
* (loop_gain at fast_cold, second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
