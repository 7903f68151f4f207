* stack_noise: input-referred noise density of the stacked input stage at 1 kHz, with the
* ---------------------------------------------------------------------------------------
* stack_noise.sp  input-referred noise of the stack at 1 kHz
* ---------------------------------------------------------------------------------------
* Corner: change the .lib section.
.lib corners.lib tt
.include ../../spice/stack.spice
.include biasstub.spice

Vdd  vdd 0 {vdd}
Xb   vdd 0 vbn vbnc vbp vbpc itopi vref vb fsi fsbi biasstub
Vitd itopi 0 0
* ITOP: PMOS cascode of 180 unit cells on VBP/VBPC, as bias makes it
XMit  dit  vbp  vdd vdd sg13_hv_pmos w=2u l=10u m=180
XMitc itop vbpc dit vdd sg13_hv_pmos w=2u l=2u  m=180
Vfs  fs  0 0
Vfsb fsb 0 {vdd}
* differential source, DC at VSS: sp = +vd, sn = -vd (noiseless E), 200 ohm each side
Vd   sp 0 DC 0 AC 1
Esn  sn 0 sp 0 -1
Rsp  sp inp 200
Rsn  sn inn 200
Xs   vdd 0 inp inn o1p o1n o2p o2n o3p o3n itop fs fsb cmo1 cmo2 cmo3 cmo1 cmo2 cmo3
+    vbn vbnc vbp vbpc stack
* the summer's 2 pF on each output
Cl1p o1p 0 2p
Cl1n o1n 0 2p
Cl2p o2p 0 2p
Cl2n o2n 0 2p
Cl3p o3p 0 2p
Cl3n o3n 0 2p
* the sum of the three differential outputs, as the summer adds them (equal weights), by
* a noiseless bench E-source
Esum sum 0 value={v(o1p)-v(o1n)+v(o2p)-v(o2n)+v(o3p)-v(o3n)}

* DC-convergence aid (bench only): noiseless 1 Gohm from each gate to its replica level
* (no DC current; at 1 kHz 1e-3 of Cin's admittance, so the noise is unchanged).
RH1  xs.gp1a xs.lp1 1e9 noisy=0
RH2  xs.gp1b xs.lp1 1e9 noisy=0
RH3  xs.gn1a xs.ln1 1e9 noisy=0
RH4  xs.gn1b xs.ln1 1e9 noisy=0
RH5  xs.gp2a xs.lp2 1e9 noisy=0
RH6  xs.gp2b xs.lp2 1e9 noisy=0
RH7  xs.gn2a xs.ln2 1e9 noisy=0
RH8  xs.gn2b xs.ln2 1e9 noisy=0
RH9  xs.gp3a xs.lp3 1e9 noisy=0
RH10 xs.gp3b xs.lp3 1e9 noisy=0
RH11 xs.gn3a xs.ln3 1e9 noisy=0
RH12 xs.gn3b xs.ln3 1e9 noisy=0

* starting guesses for the operating point (Newton from zero can land in a railed
* state at fast_hot; these are the plan's levels, the solution moves off them freely)
.nodeset v(itop)=3.2 v(xs.sn1)=2.6 v(xs.sp2)=2.5 v(xs.sn2)=1.0 v(xs.sp3)=0.9 v(xs.sn3)=0.26
+ v(o1p)=2.9 v(o1n)=2.9 v(o2p)=1.75 v(o2n)=1.75 v(o3p)=0.58 v(o3n)=0.58
+ v(cmo1)=1.4 v(cmo2)=2.0 v(cmo3)=1.0

.control
set num_threads=1
* differential gain to the sum (per volt of INP - INN at the source)
ac lin 1 1k 1k
let adiff = mag(v(sum))/2
let gain_sum_1k = adiff

* with the 200 ohm source resistors (noisy); input-referred = output noise / |gain to
* the sum|
noise v(sum) Vd lin 1 1k 1k
let on_1k = onoise_spectrum
let in_1k_nv = 1e9*on_1k/ac1.gain_sum_1k

* 4kT(400 ohm) of the source alone, for reference
let src_nv = 1e9*sqrt(4*1.380649e-23*(273.15+27)*400)
let gain_sum_1k = ac1.gain_sum_1k
print gain_sum_1k in_1k_nv src_nv

* without the source's noise: the same resistors made noiseless
alter Rsp noisy=0
alter Rsn noisy=0
noise v(sum) Vd lin 1 1k 1k
let on0_1k = onoise_spectrum
let in_1k_nosrc_nv = 1e9*on0_1k/ac1.gain_sum_1k
print in_1k_nosrc_nv
.endc
.end
