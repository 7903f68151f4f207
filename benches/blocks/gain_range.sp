* gain_range: range change with the input at rest, both directions, 250 ms after the edge
* ---------------------------------------------------------------------------------------
* gain_range.sp  range change at rest, both directions
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include biasstub.spice
.include ../../spice/gain.spice
.param t0=10m

VDD VDD 0 {vdd}
XB VDD 0 VBN VBNC VBP VBPC ITOP VREF VB FSX FSBX biasstub
VTOP ITOP 0 1.5
* 1 Gohm helpers on the stub's mirror gates (see gain_tb_circuit.sp)
RBN VBN 0 1g
RBP VBP VDD 1g
* The transient starts from an operating point in the reset mode (FS high from a bench
* source: XP tied to VREF, XN to FB), where it is well posed; the normal-mode operating
* point search folds at some corners (see gain_settle.sp). FS falls at 1 ms, the stage
* releases ~0.9 ms later, and the circuit rests until the range edge at t0 = 10 ms.
* At slow_cold and slow_hot ngspice's gmin and source stepping fail even in the reset mode
* and its own transient operating point supplies the start; FS holds the reset for the
* first 1 ms in either case.
VFS FS 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
VFSB FSB 0 pwl(0 0 1m 0 1.001m {vdd})

* RANGE through 10 kohm with 1 us edges at t0. SUMP/SUMN through 80 kohm from 0.7 V (no
* signal); GO into 20 pF whose far node X is held by 80 Mohm to VREF (the buffer's
* high-pass, so X stands for OUT), plus 2 pF.
* copy A: high -> low at t0
VRA RGA 0 pwl(0 {vdd} {t0} {vdd} {t0+1u} 0)
RRA RGA RANGEA 10k
XGA VDD 0 SUMPA SUMNA RANGEA GOA GOA VREF FS FSB VBN VBNC VBP VBPC gain
VSPA SPA 0 0.7
VSNA SNA 0 0.7
RSPA SPA SUMPA 80k
RSNA SNA SUMNA 80k
CHPA GOA XA 20p
RHPA XA VREF 80meg
CGOA GOA 0 2p

* copy B: low -> high at t0
VRB RGB 0 pwl(0 0 {t0} 0 {t0+1u} {vdd})
RRB RGB RANGEB 10k
XGB VDD 0 SUMPB SUMNB RANGEB GOB GOB VREF FS FSB VBN VBNC VBP VBPC gain
VSPB SPB 0 0.7
VSNB SNB 0 0.7
RSPB SPB SUMPB 80k
RSNB SNB SUMNB 80k
CHPB GOB XB 20p
RHPB XB VREF 80meg
CGOB GOB 0 2p

* gmin: the default 1e-12 S across every junction would carry picoamperes, a thousand
* times the pseudo-resistors' and switches' real currents, and hide their drift
.option gmin=1e-17 method=gear

* Printed, with times from the edge: max |GO - VREF| from 50 to 250 ms; max |X - X(200 ms)|
* from 50 to 200 ms (the specification's settle figure, here before the buffer); the
* reset pulse that the edge starts; GO - VREF just before the edge and at the end.
.control
set num_threads=1
save v(GOA) v(GOB) v(XA) v(XB) v(VREF) v(XGA.S) v(XGB.S)
tran 20u 260m 0 200u
let dga = abs(v(GOA) - v(VREF))
let dgb = abs(v(GOB) - v(VREF))
meas tran goa_pre find dga at=9.9m
meas tran gob_pre find dgb at=9.9m
meas tran goa_max max dga from=60m to=260m
meas tran gob_max max dgb from=60m to=260m
meas tran xa200 find v(XA) at=210m
meas tran xb200 find v(XB) at=210m
let dxa = abs(v(XA) - xa200)
let dxb = abs(v(XB) - xb200)
meas tran xa_dev max dxa from=60m to=210m
meas tran xb_dev max dxb from=60m to=210m
meas tran sa_up when v(XGA.S)=1.65 rise=last
meas tran sa_dn when v(XGA.S)=1.65 fall=last
meas tran sb_up when v(XGB.S)=1.65 rise=last
meas tran sb_dn when v(XGB.S)=1.65 fall=last
meas tran goa_end find v(GOA) at=260m
meas tran gob_end find v(GOB) at=260m
meas tran vref_end find v(VREF) at=260m
let r1 = 1000*goa_pre
let r2 = 1000*goa_max
let r3 = 1000*xa_dev
let r4 = 1e3*(sa_dn - sa_up)
let r5 = 1000*(goa_end - vref_end)
let q1 = 1000*gob_pre
let q2 = 1000*gob_max
let q3 = 1000*xb_dev
let q4 = 1e3*(sb_dn - sb_up)
let q5 = 1000*(gob_end - vref_end)
echo "---- gain_range results ----"
echo "to_low_go_minus_vref_before_edge_mv = $&r1"
echo "to_low_go_max_dev_50_250ms_mv = $&r2"
echo "to_low_out_max_dev_from_200ms_level_mv = $&r3   (limit 10)"
echo "to_low_reset_pulse_ms = $&r4"
echo "to_low_go_minus_vref_250ms_mv = $&r5"
echo "to_high_go_minus_vref_before_edge_mv = $&q1"
echo "to_high_go_max_dev_50_250ms_mv = $&q2"
echo "to_high_out_max_dev_from_200ms_level_mv = $&q3   (limit 10)"
echo "to_high_reset_pulse_ms = $&q4"
echo "to_high_go_minus_vref_250ms_mv = $&q5"
.endc
.end
