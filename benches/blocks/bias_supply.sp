* bias_supply: supply detector of bias on slow ramps, a dip and a slow sweep (design aid)
* ---------------------------------------------------------------------------------------
* bias_supply.sp  fast-settle after a 1 ms ramp, a 100 ms ramp, a dip; both thresholds
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include ../../spice/bias.spice
.option method=gear reltol=1e-4 trtol=1

* Two copies of the block, each from zero charge, with IBIAS (1 uA) limited only by its
* compliance to VDD, as a real reference current behaves.
* Copy a: VDD ramps to vdd in 1 ms.
* Copy b: VDD ramps to vdd in 100 ms. At 140 ms it dips to 2.0 V (10 us edges, 1 ms
* there). From 180 ms it falls to 2.0 V over 100 ms, stays 5 ms and rises over 100 ms,
* slowly enough (13-16 mV/ms) for both thresholds to be read from RESET within ~10 mV.
Vdda vdda 0 pwl(0 0 1m {vdd})
Biba vdda ibiasa i = 1u*(1 - exp(-max(v(vdda) - v(ibiasa), 0)/50m))
Xa   vdda 0 ibiasa itopa vrefa vba fsa fsba vbna vbnca vbpa vbpca bias
Btpa itpa 0 V = max(V(vdda)-0.5, 0)
Vtpa itopa itpa 0
Cfsa  fsa  0 0.65p
Cfsba fsba 0 0.65p

Vddb vddb 0 pwl(0 0 100m {vdd} 140m {vdd} 140.01m 2.0 141.01m 2.0 141.02m {vdd}
+               180m {vdd} 280m 2.0 285m 2.0 385m {vdd})
Bibb vddb ibiasb i = 1u*(1 - exp(-max(v(vddb) - v(ibiasb), 0)/50m))
Xb   vddb 0 ibiasb itopb vrefb vbb fsb fsbb vbnb vbncb vbpb vbpcb bias
Btpb itpb 0 V = max(V(vddb)-0.5, 0)
Vtpb itopb itpb 0
Cfsb  fsb  0 0.65p
Cfsbb fsbb 0 0.65p

.control
set num_threads=1
save v(vdda) v(fsa) v(xa.reset) v(vddb) v(fsb) v(fsbb) v(xb.reset) v(xb.x) v(vrefb)
tran 10u 400m 0 20u uic

* copy a: the pulse after the detector's release of the timer (RESET falls)
meas tran ta_arm when v(xa.reset)=0.3 fall=last
meas tran ta_vdd find v(vdda) at=ta_arm
meas tran ta_end when v(fsa)=0.15 fall=last
let ramp_1ms_arm_vdd = ta_vdd
let ramp_1ms_fs_ms = (ta_end - ta_arm)*1e3
let ramp_1ms_fs_end_ms = ta_end*1e3

* copy b, 100 ms ramp: the supply at the release and the pulse after it
meas tran tb_arm when v(xb.reset)=0.3 fall=1 from=1m to=139m
meas tran tb_vdd find v(vddb) at=tb_arm
meas tran tb_end when v(fsb)=0.15 fall=1 from=1m to=139m
meas tran tb_vddend find v(vddb) at=tb_end
let ramp_100ms_arm_vdd = tb_vdd
let ramp_100ms_fs_ms = (tb_end - tb_arm)*1e3
let ramp_100ms_vdd_at_fs_end = tb_vddend

* the dip: RESET and FS during it, X discharged, and the new pulse after the return
meas tran dip_reset find v(xb.reset) at=141m
meas tran dip_fs find v(fsb) at=141m
meas tran dip_x find v(xb.x) at=141m
meas tran td_arm when v(xb.reset)=0.3 fall=1 from=141m to=179m
meas tran td_end when v(fsb)=0.15 fall=1 from=141m to=179m
let dip_fs_ms = (td_end - td_arm)*1e3
let dip_fs_after_return_ms = (td_end - 141.02m)*1e3

* the slow sweep: the lower threshold where RESET rises, the upper one where it falls
meas tran tl when v(xb.reset)=1.0 rise=1 from=180m to=285m
meas tran low_threshold find v(vddb) at=tl
meas tran tu when v(xb.reset)=1.0 fall=1 from=285m to=385m
meas tran up_threshold find v(vddb) at=tu
let hysteresis = up_threshold - low_threshold

* FS and FSB rail to rail before the dip
meas tran fs_before find v(fsb) at=139m
meas tran fsb_before find v(fsbb) at=139m

echo "ramp_1ms_arm_vdd = $&ramp_1ms_arm_vdd"
echo "ramp_1ms_fs_ms = $&ramp_1ms_fs_ms"
echo "ramp_1ms_fs_end_ms = $&ramp_1ms_fs_end_ms"
echo "ramp_100ms_arm_vdd = $&ramp_100ms_arm_vdd"
echo "ramp_100ms_fs_ms = $&ramp_100ms_fs_ms"
echo "ramp_100ms_vdd_at_fs_end = $&ramp_100ms_vdd_at_fs_end"
echo "dip_reset = $&dip_reset"
echo "dip_fs = $&dip_fs"
echo "dip_x = $&dip_x"
echo "dip_fs_ms = $&dip_fs_ms"
echo "dip_fs_after_return_ms = $&dip_fs_after_return_ms"
echo "up_threshold = $&up_threshold"
echo "low_threshold = $&low_threshold"
echo "hysteresis = $&hysteresis"
echo "fs_before_dip = $&fs_before"
echo "fsb_before_dip = $&fsb_before"
.endc
.end
