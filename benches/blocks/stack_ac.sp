* stack_ac: differential gain of each pair and of the three summed, at 1 kHz, and the
* ---------------------------------------------------------------------------------------
* stack_ac.sp  gain of each stacked pair and of their sum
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
* differential source: DC at VSS, +-0.5 V AC, 200 ohm each side
Vip  sp 0 DC 0 AC 0.5
Vin  sn 0 DC 0 AC -0.5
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

* DC-convergence aid (bench only): a noiseless 1 Gohm from each gate to its replica
* level (no DC current; 1e-3 of Cin's admittance at 1 kHz).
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

* each pair's gain and the three summed, at 1 kHz
ac dec 50 10m 100meg
let a1 = v(o1p) - v(o1n)
let a2 = v(o2p) - v(o2n)
let a3 = v(o3p) - v(o3n)
let asum = a1 + a2 + a3
* input divider seen at a gate: gate / INP (pair 1 PMOS and NMOS, pair 3 NMOS, INP side)
let div_p1 = v(xs.gp1a)/v(inp)
let div_n1 = v(xs.gn1a)/v(inp)
let div_n3 = v(xs.gn3a)/v(inp)
let a1db = db(a1)
let a2db = db(a2)
let a3db = db(a3)
let asdb = db(asum)
meas ac gain1_1k find a1db at=1k
meas ac gain2_1k find a2db at=1k
meas ac gain3_1k find a3db at=1k
meas ac gainsum_1k find asdb at=1k
meas ac ph1_1k find vp(a1) at=1k
meas ac divp1_1k find vm(div_p1) at=1k
meas ac divn1_1k find vm(div_n1) at=1k
meas ac divn3_1k find vm(div_n3) at=1k
let g1 = 10^(gain1_1k/20)
let g2 = 10^(gain2_1k/20)
let g3 = 10^(gain3_1k/20)
let gs = 10^(gainsum_1k/20)
let ph1_deg = 180/pi*ph1_1k
print g1 g2 g3 gs gain1_1k gain2_1k gain3_1k gainsum_1k ph1_deg divp1_1k divn1_1k divn3_1k

* each pair's -3 dB points. The lower one is set by the bench's DC-convergence aid
* (1 Gohm on ~154 pF, ~1 Hz); the block's own lower corner is the pseudo-resistor's, far
* below (pseudo_r_stack.sp).
let l1 = gain1_1k - 3
let l2 = gain2_1k - 3
let l3 = gain3_1k - 3
meas ac flo1 when a1db=l1 rise=1
meas ac fhi1 when a1db=l1 fall=1
meas ac flo2 when a2db=l2 rise=1
meas ac fhi2 when a2db=l2 fall=1
meas ac flo3 when a3db=l3 rise=1
meas ac fhi3 when a3db=l3 fall=1
print flo1 fhi1 flo2 fhi2 flo3 fhi3
.endc
.end
