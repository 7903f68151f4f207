* bias_dc: operating point, supply sensitivity and ITOP compliance of bias (design aid)
* ---------------------------------------------------------------------------------------
* bias_dc.sp  operating point, VREF and VB against VDD, ITOP compliance
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include ../../spice/bias.spice
.option method=gear reltol=1e-4 trtol=1

* IBIAS an ideal 1 uA from VDD, ITOP into VDD - 0.30 V, FS and FSB into 0.65 pF each; vdt
* supplies the test cells, so that their current is not counted in the block's
Vdd  vdd  0 {vdd} ac 1
Vdt  vdt  0 {vdd}
Ib   vdd  ibias 1u
Xb   vdd 0 ibias itop vref vb fs fsb vbn vbnc vbp vbpc bias
Vtop itop 0 {vdd-0.30}
Cfs  fs  0 0.65p
Cfsb fsb 0 0.65p

* one NMOS unit sink into 0.45 V
XTN  tn  vbn  0  0 sg13_hv_nmos w=1u l=10u
XTNC tno vbnc tn 0 sg13_hv_nmos w=1u l=2u
Vtn  tno 0 0.45

* one PMOS unit source into VDD - 0.45 V
XTP  tp  vbp  vdt vdt sg13_hv_pmos w=2u l=10u
XTPC tpo vbpc tp  vdt sg13_hv_pmos w=2u l=2u
Vtp  tpo 0 {vdd-0.45}

* The bias loop, the detector and the timer each have more than one state at DC, and
* without start values the operating point fell back to a transient one that left the
* loop dead (slow_cold, slow_hot). These are the block's own levels at tt, those near VDD
* written from VDD, with the state after fast-settle (X latched at VDD, FS low).
.nodeset v(ibias)=0.72 v(vbn)=0.72 v(vbnc)=0.97 v(vbp)={vdd-0.83} v(vbpc)={vdd-1.085}
.nodeset v(xb.nr)=0.28 v(xb.nn1)=0.286 v(xb.nn2)=0.286 v(xb.nn3)=0.286 v(xb.nn4)=0.286
.nodeset v(xb.nb1)={vdd-0.27} v(xb.pr)={vdd-0.27} v(xb.tr)={vdd-0.14} v(xb.tm)={vdd-0.14}
.nodeset v(xb.vbt)={vdd-0.72} v(xb.vbtc)={vdd-0.88}
.nodeset v(xb.ngr1)=0.02 v(xb.ngr2)=0.045 v(xb.ngr3)=0.08 v(xb.ngr)=0.285
.nodeset v(xb.vbr)={vdd-1.045} v(xb.pgr)={vdd-0.27} v(xb.nrp)={vdd-0.27} v(xb.nbb)={vdd-0.27}
.nodeset v(vref)=1.45 v(xb.level)=1.08 v(vb)=0.95
.nodeset v(xb.sense)={vdd*8/18} v(xb.trip)={vdd*10/18} v(xb.dtop)={vdd}
.nodeset v(xb.dma)={vdd-0.75} v(xb.dtail)=0.76 v(xb.dsw)=0.015 v(xb.tma)=0.22
.nodeset v(xb.x)={vdd} v(xb.y)={vdd} v(xb.z)={vdd} v(xb.reset)=0 v(xb.run)=0
.nodeset v(xb.done)={vdd} v(fs)=0 v(fsb)={vdd}

.control
set num_threads=1

* levels and currents; the log tells whether gmin or source stepping was needed
op
let vd = v(vdd)
let vbn = v(vbn)
let vbnc = v(vbnc)
let dn = v(vbnc)-v(vbn)
let vbp = v(vbp)
let vbpc = v(vbpc)
let dp = v(vbp)-v(vbpc)
let vref = v(vref)
let vb = v(vb)
let level = v(xb.level)
let up_threshold = level*19/8
let down_threshold = level*18/8
let vfs = v(fs)
let vfsb = v(fsb)
let vx = v(xb.x)

* the unit cells' currents, ITOP and the block's own draw (IBIAS and ITOP excluded)
let inu = -i(Vtn)*1e6
let ipu = i(Vtp)*1e6
let ithi = i(Vtop)*1e6
let iown = (-i(Vdd) - 1u - i(Vtop))*1e6
let iref = abs(@n.xb.xmrpc.nsg13_hv_pmos[ids])*1e6
let ivb = abs(@n.xb.xmbbc.nsg13_hv_pmos[ids])*1e6
let idiv = abs(@n.xb.xrd1.nr1[ibody])*1e6
let idet = abs(@n.xb.xmdt0.nsg13_hv_nmos[ids])*1e6
let itimer = (abs(@n.xb.xmti.nsg13_hv_pmos[ids]) + abs(@n.xb.xmtt.nsg13_hv_pmos[ids]) + abs(@n.xb.xmlu.nsg13_hv_pmos[ids]))*1e6
let vsdt = v(vdd)-v(xb.tm)
let vhi = vd + 0.1
let vtopmax = vd - 0.30
let vsw = vd - 0.10
set vds = "$&vd"
set vhis = "$&vhi"
set vtops = "$&vtopmax"
set vsws = "$&vsw"

echo "vdd = $&vd"
echo "vbn = $&vbn"
echo "vbnc = $&vbnc"
echo "vbnc_minus_vbn = $&dn"
echo "vbp = $&vbp"
echo "vbpc = $&vbpc"
echo "vbp_minus_vbpc = $&dp"
echo "vref = $&vref"
echo "vb = $&vb"
echo "level = $&level"
echo "up_threshold_from_level = $&up_threshold"
echo "down_threshold_from_level = $&down_threshold"
echo "i_nunit_045_ua = $&inu"
echo "i_punit_vddm045_ua = $&ipu"
echo "itop_vddm030_ua = $&ithi"
echo "i_own_ua = $&iown"
echo "i_vref_ua = $&iref"
echo "i_vb_ua = $&ivb"
echo "i_divider_ua = $&idiv"
echo "i_detector_ua = $&idet"
echo "i_timer_ua = $&itimer"
echo "fs = $&vfs"
echo "fsb = $&vfsb"
echo "timer_x = $&vx"
echo "itop_mirror_vsd = $&vsdt"

* VDD to VREF and VB, 100 Hz to 4 kHz (VDD ac 1, IBIAS ideal)
ac dec 20 100 4k
let gref = mag(v(vref))
let gvb = mag(v(vb))
meas ac vref_ac_max max gref
meas ac vb_ac_max max gvb
meas ac vref_ac_1k find gref at=1k
meas ac vb_ac_1k find gvb at=1k

* the same at DC, from VDD to VDD + 0.1 V (below VDD the slow corners near the upper
* threshold, where the operating point is ambiguous)
op
dc Vdd $vds $vhis 0.01
let n = length(v(vref))
let vref_dc_v_per_v = (v(vref)[n-1] - v(vref)[0])/0.1
let vb_dc_v_per_v = (v(vb)[n-1] - v(vb)[0])/0.1
echo "vref_dc_v_per_v = $&vref_dc_v_per_v"
echo "vb_dc_v_per_v = $&vb_dc_v_per_v"

* ITOP into 1.0 V
op
alter Vtop dc = 1.0
op
let itlo = i(Vtop)*1e6
echo "itop_1v0_ua = $&itlo"

* ITOP against the top node's voltage, 0.5 V .. VDD - 0.1 V: its spread over
* 1.0 V .. VDD - 0.30 V and the headroom at which it falls by 3 %
let i97 = 0.97*itlo*1e-6
set i97s = "$&i97"
dc Vtop 0.5 $vsws 0.005
meas dc itmin min i(Vtop) from=1.0 to=$vtops
meas dc itmax max i(Vtop) from=1.0 to=$vtops
meas dc vknee when i(Vtop)=$i97s fall=1
let itop_min_ua = itmin*1e6
let itop_max_ua = itmax*1e6
let itop_err_lo_pct = 100*(itmin/18u - 1)
let itop_err_hi_pct = 100*(itmax/18u - 1)
let itop_headroom_97 = $vds - vknee
echo "itop_min_1v0_to_vddm030_ua = $&itop_min_ua"
echo "itop_max_1v0_to_vddm030_ua = $&itop_max_ua"
echo "itop_err_lo_pct = $&itop_err_lo_pct"
echo "itop_err_hi_pct = $&itop_err_hi_pct"
echo "itop_headroom_at_97pct_v = $&itop_headroom_97"
.endc
.end
