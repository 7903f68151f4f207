* stack_cmfb: the three CMFB loops of the stacked input stage, by Tian's method (design aid).
* ---------------------------------------------------------------------------------------
* stack_cmfb.sp  return ratio of the three CMFB loops by Tian's method
* ---------------------------------------------------------------------------------------
* Corner: change the .lib section.
.lib corners.lib tt
.include ../../spice/stack.spice
.include biasstub.spice

Vdd  vdd 0 {vdd}
Xb   vdd 0 vbn vbnc vbp vbpc itopi vref vb fsi fsbi biasstub
Vitd itopi 0 0
* ITOP: PMOS cascode of 180 unit cells on VBP/VBPC, as bias makes it (the stub's ideal
* source has no compliance and the DC solution runs away)
XMit  dit  vbp  vdd vdd sg13_hv_pmos w=2u l=10u m=180
XMitc itop vbpc dit vdd sg13_hv_pmos w=2u l=2u  m=180
Vfs  fs  0 0
Vfsb fsb 0 {vdd}
Vin  vin 0 0
Rsp  vin inp 200
Rsn  vin inn 200
Xs   vdd 0 inp inn o1p o1n o2p o2n o3p o3n itop fs fsb cmo1 cmo2 cmo3 sg1 sg2 sg3
+    vbn vbnc vbp vbpc stack
* the summer's 2 pF on each output
Cl1p o1p 0 2p
Cl1n o1n 0 2p
Cl2p o2p 0 2p
Cl2n o2n 0 2p
Cl3p o3p 0 2p
Cl3n o3n 0 2p

* loop-break pairs between the driver output a = CMOi and the load input b = SGi, the
* ports that the top netlist joins; AC values set in .control
V1 sg1 cmo1 DC 0 AC 0
I1 0 sg1 DC 0 AC 0
V2 sg2 cmo2 DC 0 AC 0
I2 0 sg2 DC 0 AC 0
V3 sg3 cmo3 DC 0 AC 0
I3 0 sg3 DC 0 AC 0

* DC-convergence aid (bench only): a noiseless 1 Gohm from each gate to its replica
* level; no DC current flows in it, and it does not touch the CMFB loops.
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

* Loop k broken, the other two closed. Run 1: Vk ac 1, v1 = v(b), i1 = -i(Vk). Run 2:
* Ik ac 1, v2 and i2 alike. D = 1/(i1 v2 - v1 i2), r = D (i2 + 1), T = (D - 1 - r)/(1 + r)
* is the return ratio. Printed per loop: the DC loop gain, the crossover (|T| = 1) and
* the phase margin 180 + arg(T).
foreach k 1 2 3
  alter V$k acmag=1
  alter I$k acmag=0
  ac dec 20 1m 100meg
  let v1 = v(sg$k)
  let i1 = -i(V$k)
  set p1 = $curplot
  alter V$k acmag=0
  alter I$k acmag=1
  ac dec 20 1m 100meg
  let v2 = v(sg$k)
  let i2 = -i(V$k)
  let dd = 1/({$p1}.i1*v2 - {$p1}.v1*i2)
  let rr = dd*(i2 + 1)
  let tt = (dd - 1 - rr)/(1 + rr)
  let tdb = db(tt)
  let tph = 180/pi*cph(tt)
  let t0 = real(tt[0])
  let t0db = tdb[0]
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph at=fc
  let pm = 180 + ph
  echo "cmfb$k: loop_gain_1mhz = $&t0  loop_gain_1mhz_db = $&t0db"
  echo "cmfb$k: crossover_hz = $&fc  phase_margin_deg = $&pm"
  alter I$k acmag=0
  let fc = 0
  let ph = 0
end
.endc
.end
