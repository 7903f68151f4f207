eng_afe ramp: 100 ms supply ramp from zero charge, a 1 ms dip to 2.0 V, the 1 kHz gain after each
* ---------------------------------------------------------------------------------------
* ramp.sp  slow supply ramp and dip, gain and pair common modes after each
* ---------------------------------------------------------------------------------------
.include spice/eng_afe.spice
.option method=gear reltol=1e-4

* event times
.param tramp = 100m
.param tdip  = 350m
.param tback = {tdip + 1.02m}
.param tlead = 20m

* supply
* 0 to {vdd} in 100 ms, every node from 0 V (uic); then down to 2.0 V in 10 us, 1 ms
* there and back in 10 us
Vdd  vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 10u} 2.0 {tback - 10u} 2.0 {tback} {vdd})
* IBIAS as in include/drive.spice, with no time ramp of its own, because its compliance
* to VDD alone holds it off while VDD is low
Bibias vdd ibias i = 1u*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))

* tone
* The post script fits 150-250 ms after the ramp's end and after the dip's end. Each tone
* starts 20 ms ahead, so that the 1.6 ms output high-pass has settled, and the first is
* cancelled at the dip by an opposite copy a whole number of periods later.
Vt1  dd t1 dc 0 sin(0  20u 1k {tramp + 150m - tlead})
Vt2  t1 t2 dc 0 sin(0 -20u 1k {tdip})
Vt3  t2 0  dc 0 sin(0  20u 1k {tback + 150m - tlead})
Vcm  cm 0  dc 0
Ep   inp_s cm dd 0 0.5
En   inn_s cm dd 0 -0.5
Rsp  inp_s inp 200
Rsn  inn_s inn 200

* RANGE, a CMOS level of the same supply (high range)
Rrng vdd range 10k
Cl   out 0     5p
Xdut vdd 0 inp inn out range ibias eng_afe

* The step is limited throughout instead of guided by breakpoints, because each
* breakpoint cuts the integration order to 1 and the next step to a tenth of the spacing
* (~20 points per period of a guide), and the releases fall at other times in other
* circuits. engafe.bench sets {guide} to 10 us, and to 2 us when a first run stops with
* "timestep too small", for limits of 20 and 4 us.
.csparam tmax = {2*guide}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdd xdut.xcore.fs xdut.xcore.xstk.m1 xdut.xcore.xstk.m2 xdut.xcore.xstk.m3
+ xdut.xcore.xstk.r1 xdut.xcore.xstk.r2 xdut.xcore.xstk.r3
tran 20u 601.1m 0 $&tmax uic

* each pair's output common mode (the midpoint of its loads) and its reference
let supply=v(vdd)
let fs=v(xdut.xcore.fs)
let cm1=v(xdut.xcore.xstk.m1)
let cm2=v(xdut.xcore.xstk.m2)
let cm3=v(xdut.xcore.xstk.m3)
let ref1=v(xdut.xcore.xstk.r1)
let ref2=v(xdut.xcore.xstk.r2)
let ref3=v(xdut.xcore.xstk.r3)
wrdata ramp.txt v(out) supply fs cm1 cm2 cm3 ref1 ref2 ref3
.endc
.end
