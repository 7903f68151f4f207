* stack_cm: input common-mode steps of +150 mV and -150 mV at t = 0 through the 200 ohm
* ---------------------------------------------------------------------------------------
* stack_cm.sp  the stack's gain after input common-mode steps
* ---------------------------------------------------------------------------------------
* Run at slow_cold; for another corner change the .lib section.
.lib corners.lib slow_cold
.include ../../spice/stack.spice
.include biasstub.spice
.option method=gear reltol=1e-4
.param cmstep=0

Vdd  vdd 0 {vdd}
Xb   vdd 0 vbn vbnc vbp vbpc itopi vref vb fsi fsbi biasstub
Vitd itopi 0 0
* ITOP: PMOS cascode of 180 unit cells on VBP/VBPC, as bias makes it
XMit  dit  vbp  vdd vdd sg13_hv_pmos w=2u l=10u m=180
XMitc itop vbpc dit vdd sg13_hv_pmos w=2u l=2u  m=180
Vfs  fs  0 0
Vfsb fsb 0 {vdd}
* common-mode step at t = 0 (1 us edge) through the 200 ohm source resistors, and the
* differential tone (10 uV on each side, 20 uV peak) from 4 ms
Vcm  cm 0 PWL(0 0 1u {cmstep})
Vtp  sp cm SIN(0 10u 1k 4m)
Vtn  cm sn SIN(0 10u 1k 4m)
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

* DC-convergence aid for the starting operating point (bench only): noiseless 10 Gohm
* from each gate to its replica level. With ~144 pF per gate its time constant is 1.4 s,
* so over the 7 ms run it lets < 0.5 % of the step leak from the gates.
RH1  xs.gp1a xs.lp1 1e10 noisy=0
RH2  xs.gp1b xs.lp1 1e10 noisy=0
RH3  xs.gn1a xs.ln1 1e10 noisy=0
RH4  xs.gn1b xs.ln1 1e10 noisy=0
RH5  xs.gp2a xs.lp2 1e10 noisy=0
RH6  xs.gp2b xs.lp2 1e10 noisy=0
RH7  xs.gn2a xs.ln2 1e10 noisy=0
RH8  xs.gn2b xs.ln2 1e10 noisy=0
RH9  xs.gp3a xs.lp3 1e10 noisy=0
RH10 xs.gp3b xs.lp3 1e10 noisy=0
RH11 xs.gn3a xs.ln3 1e10 noisy=0
RH12 xs.gn3b xs.ln3 1e10 noisy=0

* starting guesses for the operating point (Newton from zero can land in a railed
* state at fast_hot; these are the plan's levels, the solution moves off them freely)
.nodeset v(itop)=3.2 v(xs.sn1)=2.6 v(xs.sp2)=2.5 v(xs.sn2)=1.0 v(xs.sp3)=0.9 v(xs.sn3)=0.26
+ v(o1p)=2.9 v(o1n)=2.9 v(o2p)=1.75 v(o2n)=1.75 v(o3p)=0.58 v(o3n)=0.58
+ v(cmo1)=1.4 v(cmo2)=2.0 v(cmo3)=1.0

.control
set num_threads=1
save v(vdd) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(inp) v(inn) v(itop) v(xs.sn1) v(xs.sp2) v(xs.sn2) v(xs.sp3) v(xs.sn3) v(cmo1) v(cmo2) v(cmo3)

* No step first, as the reference, then +150 mV and -150 mV. 5 ms after the step: each
* pair's 1 kHz gain (the tone's fundamental over 5-7 ms), each series device's drop and
* each pair's common-mode error.
foreach st 0 0.15 -0.15
  alterparam cmstep=$st
  reset
  tran 2u 7m 0 5u
  let s = sin(2*pi*1e3*(time-4m))
  let c = cos(2*pi*1e3*(time-4m))
  let vi = v(inp) - v(inn)
  let x1 = v(o1p) - v(o1n)
  let x2 = v(o2p) - v(o2n)
  let x3 = v(o3p) - v(o3n)
  let pis = vi*s
  let pic = vi*c
  let p1s = x1*s
  let p1c = x1*c
  let p2s = x2*s
  let p2c = x2*c
  let p3s = x3*s
  let p3c = x3*c
  meas tran ais integ pis from=5m to=7m
  meas tran aic integ pic from=5m to=7m
  meas tran a1s integ p1s from=5m to=7m
  meas tran a1c integ p1c from=5m to=7m
  meas tran a2s integ p2s from=5m to=7m
  meas tran a2c integ p2c from=5m to=7m
  meas tran a3s integ p3s from=5m to=7m
  meas tran a3c integ p3c from=5m to=7m
  let ain = sqrt(ais^2 + aic^2)
  let gain1 = sqrt(a1s^2 + a1c^2)/ain
  let gain2 = sqrt(a2s^2 + a2c^2)/ain
  let gain3 = sqrt(a3s^2 + a3c^2)/ain
  let d1 = v(xs.sn1) - v(xs.sp2)
  let d2 = v(xs.sn2) - v(xs.sp3)
  let d3 = v(xs.sn3)
  let hr = v(vdd) - v(itop)
  meas tran drop1 find d1 at=5m
  meas tran drop2 find d2 at=5m
  meas tran drop3 find d3 at=5m
  meas tran itop_headroom find hr at=5m
  let cm1 = (v(o1p)+v(o1n))/2 - (v(itop)+v(xs.sn1))/2
  let cm2 = (v(o2p)+v(o2n))/2 - (v(xs.sp2)+v(xs.sn2))/2
  let cm3 = (v(o3p)+v(o3n))/2 - (v(xs.sp3)+v(xs.sn3))/2
  meas tran cm1e find cm1 at=5m
  meas tran cm2e find cm2 at=5m
  meas tran cm3e find cm3 at=5m
  let cm1_err_mv = 1000*cm1e
  let cm2_err_mv = 1000*cm2e
  let cm3_err_mv = 1000*cm3e
  echo "step=$st V: gain1 = $&gain1  gain2 = $&gain2  gain3 = $&gain3"
  echo "step=$st V: drop1 = $&drop1  drop2 = $&drop2  drop3 = $&drop3  itop_headroom = $&itop_headroom"
  echo "step=$st V: cm1_err_mv = $&cm1_err_mv  cm2_err_mv = $&cm2_err_mv  cm3_err_mv = $&cm3_err_mv"
end
.endc
.end
