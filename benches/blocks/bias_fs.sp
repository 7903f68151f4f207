* bias_fs: power-up of the bias block from zero charge, as the whole-circuit benches drive it
* ---------------------------------------------------------------------------------------
* bias_fs.sp  1 ms power-up of bias from zero charge, 30 ms
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include ../../spice/bias.spice
.option method=gear reltol=1e-4 trtol=1

* VDD ramps to vdd in 1 ms and IBIAS (1 uA, with compliance to VDD) with it, as in
* benches/powerup.sp; ITOP feeds a node that follows VDD - 0.5 V. FS and FSB carry the
* whole circuit's switch gates (~0.5 pF) and the top netlist's wire (0.15 pF).
Vdd  vdd  0 pwl(0 0 1m {vdd})
Bib  vdd  ibias i = 1u*min(time/1m, 1)*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Xb   vdd 0 ibias itop vref vb fs fsb vbn vbnc vbp vbpc bias
Btop itp 0 V = max(V(vdd)-0.5, 0)
Vtop itop itp 0
Cfs  fs  0 0.65p
Cfsb fsb 0 0.65p

.control
set num_threads=1
save v(vdd) v(fs) v(fsb) v(vref) v(vb) v(vbn) v(vbp) v(xb.x) v(xb.reset) i(Vtop) i(Vdd)
tran 10u 30m 0 10u uic

* the pulse: its end, its length after the detector's release of the timer (RESET falls),
* the supply there, and the final edges (10-90 %)
let n = length(v(vdd))
let vfin = v(vdd)[n-1]
let half = vfin/2
let hi = 0.9*vfin
let lo = 0.1*vfin
meas tran t_fs_dn when v(fs)=half fall=last
meas tran t_arm when v(xb.reset)=0.3 fall=last
meas tran t_vdd28 when v(vdd)=2.8 rise=1
meas tran vdd_arm find v(vdd) at=t_arm
let fs_end_ms = t_fs_dn*1e3
let fs_after_arm_ms = (t_fs_dn - t_arm)*1e3
let fs_after_2v8_ms = (t_fs_dn - t_vdd28)*1e3
meas tran t_fsb_up when v(fsb)=half rise=last
let fsb_skew_us = (t_fsb_up - t_fs_dn)*1e6
meas tran fs_fall_s trig v(fs) val=hi fall=last targ v(fs) val=lo fall=last
meas tran fsb_rise_s trig v(fsb) val=lo rise=last targ v(fsb) val=hi rise=last
let fs_fall_us = fs_fall_s*1e6
let fsb_rise_us = fsb_rise_s*1e6

* the time at which benches/powerup.sp stops (FS below 0.15 V and FSB above 2.7 V)
meas tran t_fs015 when v(fs)=0.15 fall=last
meas tran t_fsb27 when v(fsb)=2.7 rise=last
let powerup_stop_ms = 1e3*max(t_fs015, t_fsb27)

* ITOP, VREF, VB and the bias lines at 5 ms against their final values
meas tran itop5 find i(Vtop) at=5m
meas tran vref5 find v(vref) at=5m
meas tran vb5 find v(vb) at=5m
meas tran vbp5 find v(vbp) at=5m
meas tran vbn5 find v(vbn) at=5m
meas tran itop_pk max i(Vtop) from=0 to=29m
let itop_peak_ua = itop_pk*1e6
let vbp_5ms_err_mv = 1e3*(vbp5 - v(vbp)[n-1])
let vbn_5ms_err_mv = 1e3*(vbn5 - v(vbn)[n-1])
let itop_end = i(Vtop)[n-1]
let vref_end = v(vref)[n-1]
let vb_end = v(vb)[n-1]
let itop_end_ua = itop_end*1e6
let itop_5ms_err_pct = 100*(itop5/itop_end - 1)
let vref_5ms_err_mv = 1e3*(vref5 - vref_end)
let vb_5ms_err_mv = 1e3*(vb5 - vb_end)

* the block's own draw at the end, its mean while the timer runs (2-14 ms) and its peak,
* which includes charging the FS and FSB lines
let iown = -i(Vdd) - i(Vtop) - 1u*min(time/1m, 1)
let i_own_end_ua = iown[n-1]*1e6
meas tran iown_peak max iown from=1m to=29m
let i_own_peak_ua = iown_peak*1e6
meas tran iown_avg avg iown from=2m to=14m
let i_own_2_14ms_ua = iown_avg*1e6
let fs_end = v(fs)[n-1]
let fsb_end = v(fsb)[n-1]
let vx_end = v(xb.x)[n-1]

echo "vdd = $&vfin"
echo "vdd_at_timer_release = $&vdd_arm"
echo "fs_end_ms = $&fs_end_ms"
echo "fs_after_timer_release_ms = $&fs_after_arm_ms"
echo "fs_after_vdd_2v8_ms = $&fs_after_2v8_ms"
echo "powerup_stop_ms = $&powerup_stop_ms"
echo "fs_fall_us = $&fs_fall_us"
echo "fsb_rise_us = $&fsb_rise_us"
echo "fsb_skew_us = $&fsb_skew_us"
echo "itop_end_ua = $&itop_end_ua"
echo "itop_5ms_err_pct = $&itop_5ms_err_pct"
echo "itop_peak_ua = $&itop_peak_ua"
echo "vbn_5ms_err_mv = $&vbn_5ms_err_mv"
echo "vbp_5ms_err_mv = $&vbp_5ms_err_mv"
echo "vref_end = $&vref_end"
echo "vb_end = $&vb_end"
echo "vref_5ms_err_mv = $&vref_5ms_err_mv"
echo "vb_5ms_err_mv = $&vb_5ms_err_mv"
echo "i_own_end_ua = $&i_own_end_ua"
echo "i_own_peak_ua = $&i_own_peak_ua"
echo "i_own_2_14ms_ua = $&i_own_2_14ms_ua"
echo "fs_end = $&fs_end"
echo "fsb_end = $&fsb_end"
echo "timer_x_end = $&vx_end"
.endc
.end
