* gain_fs: power-up fast-settle: 1 ms supply ramp from zero charge (uic), FS high for 15 ms
* ---------------------------------------------------------------------------------------
* gain_fs.sp  power-up of the gain stage with fast-settle
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice

* supply ramp from zero charge (uic)
VDD VDD 0 pwl(0 0 1m {vdd})
XB VDD 0 VBN VBNC VBP VBPC ITOP VREF VB FSX FSBX biasstub
VTOP ITOP 0 1.5
* 1 Gohm helpers on the stub's mirror gates (see gain_tb_circuit.sp)
RBN VBN 0 1g
RBP VBP VDD 1g
* fast-settle from bench sources with 1 us edges: FS high from 1 ms (the end of the ramp)
* to 16 ms
VFS FS 0 pwl(0 0 1m 0 1.001m {vdd} 16m {vdd} 16.001m 0)
VFSB FSB 0 pwl(0 0 1m {vdd} 1.001m 0 16m 0 16.001m {vdd})

* Copy H is in high range, copy L in low range (RANGE through 10 kohm, rising with VDD).
* SUMP/SUMN go through 80 kohm to 0.7 V; GO drives 20 pF whose far node X is held by
* 80 Mohm to VREF, and 2 pF.
* copy H
VRH RGH 0 pwl(0 0 1m {vdd})
RRH RGH RANGEH 10k
XGH VDD 0 SUMPH SUMNH RANGEH GOH GOH VREF FS FSB VBN VBNC VBP VBPC gain
VSPH SPH 0 0.7
VSNH SNH 0 0.7
RSPH SPH SUMPH 80k
RSNH SNH SUMNH 80k
CHPH GOH XH 20p
RHPH XH VREF 80meg
CGOH GOH 0 2p

* copy L
VRL RGL 0 0
RRL RGL RANGEL 10k
XGL VDD 0 SUMPL SUMNL RANGEL GOL GOL VREF FS FSB VBN VBNC VBP VBPC gain
VSPL SPL 0 0.7
VSNL SNL 0 0.7
RSPL SPL SUMPL 80k
RSNL SNL SUMNL 80k
CHPL GOL XL 20p
RHPL XL VREF 80meg
CGOL GOL 0 2p

* gmin: the default 1e-12 S across every junction would carry picoamperes, a thousand
* times the pseudo-resistors' and switches' real currents, and hide their drift
.option gmin=1e-17 method=gear

.control
set num_threads=1
save v(GOH) v(GOL) v(XH) v(XL) v(VREF) v(XGH.S) v(XGL.S) v(XGH.XN) v(XGH.XP)
* The step is held to 2 us: with 20-200 us the supply ramp stalled (timestep too small,
* NaN node voltages) at one corner or another; with 2 us all five run.
tran 10u 100m 0 2u uic

* GO - VREF at 20 ms and 100 ms, X - VREF at 100 ms, and the reset's release (FS delayed
* by FSd)
meas tran gh20 find v(GOH) at=20m
meas tran gl20 find v(GOL) at=20m
meas tran vr20 find v(VREF) at=20m
meas tran gh100 find v(GOH) at=100m
meas tran gl100 find v(GOL) at=100m
meas tran xh100 find v(XH) at=100m
meas tran xl100 find v(XL) at=100m
meas tran vr100 find v(VREF) at=100m
meas tran relh when v(XGH.S)=1.65 fall=last
meas tran rell when v(XGL.S)=1.65 fall=last
let a1 = 1000*(gh20 - vr20)
let a2 = 1000*(gh100 - vr100)
let a3 = 1000*(xh100 - vr100)
let a4 = 1000*relh
let b1 = 1000*(gl20 - vr20)
let b2 = 1000*(gl100 - vr100)
let b3 = 1000*(xl100 - vr100)
let b4 = 1000*rell
echo "---- gain_fs results ----"
echo "high_go_minus_vref_20ms_mv = $&a1"
echo "high_go_minus_vref_100ms_mv = $&a2"
echo "high_x_minus_vref_100ms_mv = $&a3"
echo "high_reset_release_ms = $&a4"
echo "low_go_minus_vref_20ms_mv = $&b1"
echo "low_go_minus_vref_100ms_mv = $&b2"
echo "low_x_minus_vref_100ms_mv = $&b3"
echo "low_reset_release_ms = $&b4"
.endc
.end
