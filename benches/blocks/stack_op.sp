* stack_op: operating point of the stacked input stage (design aid).
* ---------------------------------------------------------------------------------------
* stack_op.sp  operating point of the stacked input stage
* ---------------------------------------------------------------------------------------
* Corner: change the .lib section (tt, slow_cold, slow_hot, fast_cold, fast_hot).
.lib corners.lib tt
.include ../../spice/stack.spice
.include biasstub.spice

Vdd  vdd 0 {vdd}
* the stack's own supply pin through a 0 V probe (replicas and CMFB amplifiers)
Vpr  vdd vdds 0
Xb   vdd 0 vbn vbnc vbp vbpc itopi vref vb fsi fsbi biasstub
Vitd itopi 0 0
* ITOP: the stub's ideal 18 uA has no compliance (the DC solution runs away to 14 V), so
* the top node is fed by a PMOS cascode of 180 unit cells on VBP/VBPC, as bias makes it.
XMit  dit   vbp  vdd vdd sg13_hv_pmos w=2u l=10u m=180
XMitc itopc vbpc dit vdd sg13_hv_pmos w=2u l=2u  m=180
Vit  itopc itop 0
* fast-settle off
Vfs  fs  0 0
Vfsb fsb 0 {vdd}
* inputs: 200 ohm each side from a source whose DC is VSS
Vin  vin 0 0
Rsp  vin inp 200
Rsn  vin inn 200
Xs   vdds 0 inp inn o1p o1n o2p o2n o3p o3n itop fs fsb cmo1 cmo2 cmo3 cmo1 cmo2 cmo3
+    vbn vbnc vbp vbpc stack
* next-stage load: the summer's coupling capacitor into a gate, 2 pF per output
Cl1p o1p 0 2p
Cl1n o1n 0 2p
Cl2p o2p 0 2p
Cl2n o2n 0 2p
Cl3p o3p 0 2p
Cl3n o3n 0 2p

* DC-convergence aid (bench only): with the 12 gates held only by pseudo-resistors
* (1e12-1e14 ohm) Newton cannot settle the gate nodes and the operating point fails.
* A noiseless 1 Gohm from each gate to its replica level carries no DC current (the
* gates draw none), so the levels are unchanged; at 1 kHz it is 1e-3 of Cin's admittance.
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
op

* source nodes, output common modes and spans
let sp1 = v(itop)
let sn1 = v(xs.sn1)
let sp2 = v(xs.sp2)
let sn2 = v(xs.sn2)
let sp3 = v(xs.sp3)
let sn3 = v(xs.sn3)
let out1cm = (v(o1p)+v(o1n))/2
let out2cm = (v(o2p)+v(o2n))/2
let out3cm = (v(o3p)+v(o3n))/2
let out1_diff_mv = 1000*(v(o1p)-v(o1n))
let out2_diff_mv = 1000*(v(o2p)-v(o2n))
let out3_diff_mv = 1000*(v(o3p)-v(o3n))
let span1 = sp1 - sn1
let span2 = sp2 - sn2
let span3 = sp3 - sn3
let cm1_err_mv = 1000*(out1cm - (sp1+sn1)/2)
let cm2_err_mv = 1000*(out2cm - (sp2+sn2)/2)
let cm3_err_mv = 1000*(out3cm - (sp3+sn3)/2)
let itop_headroom = v(vdd) - sp1
let gn1_below_vdd = v(vdd) - v(xs.ln1)
print sp1 sn1 sp2 sn2 sp3 sn3 out1cm out2cm out3cm span1 span2 span3
print out1_diff_mv out2_diff_mv out3_diff_mv cm1_err_mv cm2_err_mv cm3_err_mv
print itop_headroom gn1_below_vdd

* replica levels
let lp1 = v(xs.lp1)
let ln1 = v(xs.ln1)
let lp2 = v(xs.lp2)
let ln2 = v(xs.ln2)
let lp3 = v(xs.lp3)
let ln3 = v(xs.ln3)
let rep_tp = v(xs.tp)
let rep_ua = v(xs.ua)
let rep_ub = v(xs.ub)
let rep_vc = v(xs.vc)
let rep_vd = v(xs.vd)
let rep_ve = v(xs.ve)
print lp1 ln1 lp2 ln2 lp3 ln3 rep_tp rep_ua rep_ub rep_vc rep_vd rep_ve

* series devices' drops and the CMFB outputs
let drop1 = sn1 - sp2
let drop2 = sn2 - sp3
let drop3 = sn3
let sg1 = v(cmo1)
let sg2 = v(cmo2)
let sg3 = v(cmo3)
print drop1 drop2 drop3 sg1 sg2 sg3

* main devices: drain-source voltage and margin to saturation (|vds| - |vdss|)
let vsd_p1a = sp1 - v(o1n)
let vsd_p1b = sp1 - v(o1p)
let vds_n1a = v(o1n) - sn1
let vds_n1b = v(o1p) - sn1
let vsd_p2a = sp2 - v(o2n)
let vsd_p2b = sp2 - v(o2p)
let vds_n2a = v(o2n) - sn2
let vds_n2b = v(o2p) - sn2
let vsd_p3a = sp3 - v(o3n)
let vsd_p3b = sp3 - v(o3p)
let vds_n3a = v(o3n) - sn3
let vds_n3b = v(o3p) - sn3
print vsd_p1a vsd_p1b vds_n1a vds_n1b vsd_p2a vsd_p2b vds_n2a vds_n2b vsd_p3a vsd_p3b vds_n3a vds_n3b
let satm_p1a = abs(@n.xs.xp1a.nsg13_hv_pmos[vds]) - abs(@n.xs.xp1a.nsg13_hv_pmos[vdss])
let satm_n1a = @n.xs.xn1a.nsg13_hv_nmos[vds] - @n.xs.xn1a.nsg13_hv_nmos[vdss]
let satm_p2a = abs(@n.xs.xp2a.nsg13_hv_pmos[vds]) - abs(@n.xs.xp2a.nsg13_hv_pmos[vdss])
let satm_n2a = @n.xs.xn2a.nsg13_hv_nmos[vds] - @n.xs.xn2a.nsg13_hv_nmos[vdss]
let satm_p3a = abs(@n.xs.xp3a.nsg13_hv_pmos[vds]) - abs(@n.xs.xp3a.nsg13_hv_pmos[vdss])
let satm_n3a = @n.xs.xn3a.nsg13_hv_nmos[vds] - @n.xs.xn3a.nsg13_hv_nmos[vdss]
print satm_p1a satm_n1a satm_p2a satm_n2a satm_p3a satm_n3a

* input devices' gm
let gm_p1 = @n.xs.xp1a.nsg13_hv_pmos[gm]
let gm_n1 = @n.xs.xn1a.nsg13_hv_nmos[gm]
let gm_p2 = @n.xs.xp2a.nsg13_hv_pmos[gm]
let gm_n2 = @n.xs.xn2a.nsg13_hv_nmos[gm]
let gm_p3 = @n.xs.xp3a.nsg13_hv_pmos[gm]
let gm_n3 = @n.xs.xn3a.nsg13_hv_nmos[gm]
print gm_p1 gm_n1 gm_p2 gm_n2 gm_p3 gm_n3

* unit-cell compliance: sinks (LP1, LP2, CMFB1/2 tails) >= 0.45 V,
* sources (LN2, LN3, CMFB3 tail) <= VDD - 0.45 V
let usink_lp1 = lp1
let usink_lp2 = lp2
let usink_cmfb1_tail = v(xs.t1)
let usink_cmfb2_tail = v(xs.t2)
let usrc_ln2_margin = v(vdd) - ln2
let usrc_ln3_margin = v(vdd) - ln3
let usrc_cmfb3_tail_margin = v(vdd) - v(xs.t3)
print usink_lp1 usink_lp2 usink_cmfb1_tail usink_cmfb2_tail usrc_ln2_margin usrc_ln3_margin usrc_cmfb3_tail_margin

* currents: ITOP, the stack's own supply pin, and the total the stack draws
let i_itop_ua = 1e6*i(Vit)
let i_vddpin_ua = 1e6*i(Vpr)
let i_stack_ua = i_itop_ua + i_vddpin_ua
print i_itop_ua i_vddpin_ua i_stack_ua
.endc
.end
