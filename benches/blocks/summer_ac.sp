* summer_ac: design-aid bench of the summer alone, loaded by the gain stage's 14.5 pF
* ---------------------------------------------------------------------------------------
* summer_ac.sp  the summer alone, gain and noise
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/summer.spice
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Xb vdd 0 vbn vbnc vbp vbpc itop vref vb fs fsb biasstub
Vti itop 0 1

* the same differential signal into all three inputs, as from three matched stacked pairs
Vd dd 0 dc 0 ac 1
Ep1 o1p c1 dd 0 0.5
En1 o1n c1 dd 0 -0.5
Vc1 c1 0 2.3
Ep2 o2p c2 dd 0 0.5
En2 o2n c2 dd 0 -0.5
Vc2 c2 0 1.4
Ep3 o3p c3 dd 0 0.5
En3 o3n c3 dd 0 -0.5
Vc3 c3 0 0.7

Xs vdd 0 o1p o1n o2p o2n o3p o3n sump sumn fs fsb vbn vbnc vbp vbpc summer
* the gain stage's 14.5 pF input capacitors, to the OTA's virtual grounds (AC ground here)
Csp sump 0 14.5p
Csn sumn 0 14.5p

.control
set num_threads=1

* levels and supply current
op
* the stub draws 18 uA (ideal ITOP) and 0.2 uA (its two reference diodes) from vdd
let isum=(-i(vdd)-18.2e-6)*1e6
echo "summer_current_ua = $&isum"
echo "sump_v = $&v(sump)"
echo "sumn_v = $&v(sumn)"
echo "vsb_v = $&v(xs.vsb)"
echo "t1_v = $&v(xs.t1)"

* gain from all three at 1 kHz and the upper -3 dB point; the lower one, < 1 mHz, is out
* of the sweep
ac dec 20 1m 10meg
let g=(v(sumn)-v(sump))
meas ac gain1k find vm(g) at=1k
let gdb=db(g)
meas ac gmax max gdb
let lvl=gmax-3.0103
meas ac fhi when gdb=lvl fall=last
echo "gain_all_1k = $&gain1k   (plan 1.98)"

* input-referred noise at 1 kHz
noise v(sumn,sump) Vd dec 1 1k 1k 1
setplot noise1
let en=inoise_spectrum*1e9
echo "en_1k_nv = $&en   (at the summer's input, all three pairs driven)"
.endc
.end
