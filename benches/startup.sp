eng_afe startup: 1 ms supply ramp from zero charge, 1 s, then the 1 kHz gain
* ---------------------------------------------------------------------------------------
* startup.sp  unaided power-up, loop states at 1 s and the gain
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.option method=gear reltol=1e-4

* VDD and IBIAS ramp from 0 in 1 ms, every node from 0 V (uic)
Vdd  vdd 0 pwl(0 0 1m {vdd})
* IBIAS ramps with VDD, with a real source's compliance to VDD (see include/drive.spice)
Bibias vdd ibias i = 1u*min(time/1m, 1)*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))

* 20 uV-peak 1 kHz tone from 0.99 s, fitted over 1.005-1.015 s, by when the gain stage
* must no longer wait on its pseudo-resistors
Vd   dd 0 dc 0 sin(0 20u 1k 0.99)
Vcm  cm 0 dc 0
Ep   inp_s cm dd 0 0.5
En   inn_s cm dd 0 -0.5
Rsp  inp_s inp 200
Rsn  inn_s inn 200

* RANGE, a CMOS level, follows VDD (high range)
Vrng rng_s 0 pwl(0 0 1m {vdd})
Rrng rng_s range 10k
Cl   out   0     5p

* Timestep guides (bench only, on a dummy node): a pulse train whose edges are breakpoints
* holds the step near 2.5 us through the supply ramp, through the fast-settle release and
* the gain stage's delayed release (13-20 ms at the five corners), and through the tone;
* elsewhere the step may grow to 100 us. Without them the transient stalls ("timestep too
* small") at a release at some corners, and with a 10 us limit everywhere it takes ~15 min.
Vtg1 tg1 0 pulse(0 1 0 1u 1u 3u 10u 200)
* The releases' guide has the period {guide}, which engafe.bench sets: 10 us, and 2 us
* when a first run stops there (PSP103 has no voltage limiting, and Newton can leave on
* a long step through a logic edge).
Vtg2 tg2 0 pulse(0 1 13m {guide/10} {guide/10} {guide*0.3} {guide} {7m/guide})
Vtg3 tg3 0 pulse(0 1 0.985 1u 1u 3u 10u 3100)
Rtg1 tg1 0 1meg
Rtg2 tg2 0 1meg
Rtg3 tg3 0 1meg
Xdut vdd 0 inp inn out range ibias eng_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.xcore.itop xdut.go xdut.xcore.xstk.m1 xdut.xcore.xstk.m2 xdut.xcore.xstk.m3
+ xdut.xcore.xstk.r1 xdut.xcore.xstk.r2 xdut.xcore.xstk.r3
+ xdut.xcore.xstk.sn1 xdut.xcore.xstk.sp2 xdut.xcore.xstk.sn2 xdut.xcore.xstk.sp3
+ xdut.xcore.xstk.sn3
tran 10u 1.016 0 100u uic

* each pair's output common mode (the midpoint of its loads) and its reference (the
* middle of its own span)
let cm1=v(xdut.xcore.xstk.m1)
let cm2=v(xdut.xcore.xstk.m2)
let cm3=v(xdut.xcore.xstk.m3)
let ref1=v(xdut.xcore.xstk.r1)
let ref2=v(xdut.xcore.xstk.r2)
let ref3=v(xdut.xcore.xstk.r3)

* series devices' drain-source voltages
let ser1=v(xdut.xcore.xstk.sn1)-v(xdut.xcore.xstk.sp2)
let ser2=v(xdut.xcore.xstk.sn2)-v(xdut.xcore.xstk.sp3)
let ser3=v(xdut.xcore.xstk.sn3)

* the stack's source nodes and GO, held against the other benches' aided operating point
let itop=v(xdut.xcore.itop)
let sn1=v(xdut.xcore.xstk.sn1)
let sp2=v(xdut.xcore.xstk.sp2)
let sn2=v(xdut.xcore.xstk.sn2)
let sp3=v(xdut.xcore.xstk.sp3)
let sn3=v(xdut.xcore.xstk.sn3)
let go=v(xdut.go)
wrdata startup.txt v(out) cm1 cm2 cm3 ref1 ref2 ref3 ser1 ser2 ser3 itop sn1 sp2 sn2 sp3 sn3 go
.endc
.end
