* stack_startup: power-up of the stacked input stage from zero charge (design aid).
* ---------------------------------------------------------------------------------------
* stack_startup.sp  power-up of the stack from zero charge
* ---------------------------------------------------------------------------------------
* Corner: change the .lib section; run it at tt, slow_cold and fast_hot at least.
.lib corners.lib tt
.include ../../spice/stack.spice
.include biasstub.spice
.option method=gear reltol=1e-4

* VDD ramps from zero charge in 1 ms (uic)
Vdd  vdd 0 PWL(0 0 1m {vdd})
Vpr  vdd vdds 0
Xb   vdd 0 vbn vbnc vbp vbpc itopi vref vb fsi fsbi biasstub
Vitd itopi 0 0
* ITOP: PMOS cascode of 180 unit cells on VBP/VBPC, as bias makes it
XMit  dit   vbp  vdd vdd sg13_hv_pmos w=2u l=10u m=180
XMitc itopc vbpc dit vdd sg13_hv_pmos w=2u l=2u  m=180
Vit  itopc itop 0
* fast-settle: FS follows VDD for 15 ms, then falls in 10 us; FSB is its complement
Bfs  fs  0 V = { time < 15m ? v(vdd) : (time < 15.01m ? v(vdd)*(15.01m - time)/10u : 0) }
Bfsb fsb 0 V = { v(vdd) - v(fs) }
Vin  vin 0 0
Rsp  vin inp 200
Rsn  vin inn 200
Xs   vdds 0 inp inn o1p o1n o2p o2n o3p o3n itop fs fsb cmo1 cmo2 cmo3 cmo1 cmo2 cmo3
+    vbn vbnc vbp vbpc stack
Cl1p o1p 0 2p
Cl1n o1n 0 2p
Cl2p o2p 0 2p
Cl2n o2n 0 2p
Cl3p o3p 0 2p
Cl3n o3n 0 2p

.control
set num_threads=1
save v(vdd) v(fs) v(itop) v(xs.sn1) v(xs.sp2) v(xs.sn2) v(xs.sp3) v(xs.sn3) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(cmo1) v(cmo2) v(cmo3) i(Vit) i(Vpr)
tran 10u 1 0 200u uic

* at 1 s (and 20 ms): each pair's |output common mode - its mid-span reference|, each
* series device's drop and the stack's current
let cm1 = (v(o1p)+v(o1n))/2 - (v(itop)+v(xs.sn1))/2
let cm2 = (v(o2p)+v(o2n))/2 - (v(xs.sp2)+v(xs.sn2))/2
let cm3 = (v(o3p)+v(o3n))/2 - (v(xs.sp3)+v(xs.sn3))/2
let d1 = v(xs.sn1) - v(xs.sp2)
let d2 = v(xs.sn2) - v(xs.sp3)
let d3 = v(xs.sn3)
let ist = 1e6*(i(Vit) + i(Vpr))
meas tran cm1_err_1s_mv find cm1 at=1
meas tran cm2_err_1s_mv find cm2 at=1
meas tran cm3_err_1s_mv find cm3 at=1
meas tran cm1_err_20ms find cm1 at=20m
meas tran cm2_err_20ms find cm2 at=20m
meas tran cm3_err_20ms find cm3 at=20m
meas tran drop1_1s find d1 at=1
meas tran drop2_1s find d2 at=1
meas tran drop3_1s find d3 at=1
meas tran i_stack_1s_ua find ist at=1
let cm1_err_1s_mv = 1000*abs(cm1_err_1s_mv)
let cm2_err_1s_mv = 1000*abs(cm2_err_1s_mv)
let cm3_err_1s_mv = 1000*abs(cm3_err_1s_mv)
let cm1_err_20ms_mv = 1000*abs(cm1_err_20ms)
let cm2_err_20ms_mv = 1000*abs(cm2_err_20ms)
let cm3_err_20ms_mv = 1000*abs(cm3_err_20ms)
print cm1_err_1s_mv cm2_err_1s_mv cm3_err_1s_mv cm1_err_20ms_mv cm2_err_20ms_mv cm3_err_20ms_mv
print drop1_1s drop2_1s drop3_1s i_stack_1s_ua
wrdata stack_startup.txt v(vdd) v(fs) v(itop) cm1 cm2 cm3 d1 d2 d3 v(cmo1) v(cmo2) v(cmo3)
.endc
.end
