eng_afe loop_gain: phase margin of the gain stage's loop, high and low range (Tian)
* ---------------------------------------------------------------------------------------
* loop_gain.sp  return ratio of the gain stage's loop by Tian's method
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

* the gain stage's output GO (a) and feedback node FB (b) apart, the CMFB loops closed
Xdut vdd 0 inp inn out range ibias a b eng_afe_open_gain

* Vi gives v(b) - v(a) and Ii injects into b
Vi   b a dc 0 ac 0
Ii   0 b dc 0 ac 0

* An op precedes each later analysis: after an AC analysis ngspice's next operating point
* could start from the AC solution, and Newton then failed (loop_gain at fast_cold,
* second injection).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range
alter vi ac=1
ac dec 20 1 100meg
let vb=v(b)
let ivi=i(vi)
wrdata loop_gain_high_v.txt vb ivi
alter vi ac=0
alter ii ac=1
op
ac dec 20 1 100meg
let vb=v(b)
let ivi=i(vi)
wrdata loop_gain_high_i.txt vb ivi

* low range
alter ii ac=0
alter vrng dc=0
alter vi ac=1
op
ac dec 20 1 100meg
let vb=v(b)
let ivi=i(vi)
wrdata loop_gain_low_v.txt vb ivi
alter vi ac=0
alter ii ac=1
op
ac dec 20 1 100meg
let vb=v(b)
let ivi=i(vi)
wrdata loop_gain_low_i.txt vb ivi
.endc
.end
