* bias_dc: operating point of the bias block (design aid)
* ---------------------------------------------------------------------------------------
* bias_dc.sp  operating point and ITOP compliance of bias
* ---------------------------------------------------------------------------------------
.lib corners.lib tt
.include ../../spice/bias.spice
.option method=gear reltol=1e-4

* IBIAS an ideal 1 uA from VDD, ITOP into VDD - 0.30 V, FS and FSB into 5 pF each; vdt
* supplies the PMOS test cell, so that its current is not counted in the block's
Vdd  vdd  0 {vdd}
Vdt  vdt  0 {vdd}
Ib   vdd  ibias 1u
Xb   vdd 0 ibias itop vref vb fs fsb vbn vbnc vbp vbpc bias
Vtop itop 0 {vdd-0.30}
Cfs  fs  0 5p
Cfsb fsb 0 5p

* one NMOS unit sink into 0.45 V
XTN  tn  vbn  0  0 sg13_hv_nmos w=1u l=10u
XTNC tno vbnc tn 0 sg13_hv_nmos w=1u l=2u
Vtn  tno 0 0.45

* one PMOS unit source into VDD - 0.45 V
XTP  tp  vbp  vdt vdt sg13_hv_pmos w=2u l=10u
XTPC tpo vbpc tp  vdt sg13_hv_pmos w=2u l=2u
Vtp  tpo 0 {vdd-0.45}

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
let rref = v(vref)/v(vdd)
let vb = v(vb)
let rb = v(vb)/v(vdd)

* the unit cells' currents, ITOP and the block's own draw (IBIAS and ITOP excluded)
let inu = -i(Vtn)*1e6
let ipu = i(Vtp)*1e6
let ithi = i(Vtop)*1e6
let iown = (-i(Vdd) - 1u - i(Vtop))*1e6

* fast-settle outputs, the timer node, ITOP's mirror, the ladder
let vfs = v(fs)
let vfsb = v(fsb)
let vx = v(xb.x)
let vsdt = v(vdd)-v(xb.tm)
let ilad = abs(@n.xb.xrl10.nr1[ibody])*1e6
* the fast-settle section's static draw: every device with a terminal on VDD
let ifs = abs(@n.xb.xmti.nsg13_hv_pmos[ids]) + abs(@n.xb.xms1.nsg13_hv_pmos[ids]) + abs(@n.xb.xms6.nsg13_hv_nmos[ids]) + abs(@n.xb.xmi2.nsg13_hv_pmos[ids]) + abs(@n.xb.xmf2.nsg13_hv_pmos[ids]) + abs(@n.xb.xmb2.nsg13_hv_pmos[ids])
let ifs_na = ifs*1e9
let vhi = vd - 0.30
let vsw = vd - 0.10
set vhis = "$&vhi"
set vsws = "$&vsw"
set vds = "$&vd"

echo "vdd = $&vd"
echo "vbn = $&vbn"
echo "vbnc = $&vbnc"
echo "vbnc_minus_vbn = $&dn"
echo "vbp = $&vbp"
echo "vbpc = $&vbpc"
echo "vbp_minus_vbpc = $&dp"
echo "vref = $&vref"
echo "vref_over_vdd = $&rref"
echo "vb = $&vb"
echo "vb_over_vdd = $&rb"
echo "i_nunit_045_ua = $&inu"
echo "i_punit_vddm045_ua = $&ipu"
echo "itop_vddm030_ua = $&ithi"
echo "i_own_ua = $&iown"
echo "fs = $&vfs"
echo "fsb = $&vfsb"
echo "timer_x = $&vx"
echo "itop_mirror_vsd = $&vsdt"
echo "i_ladder_ua = $&ilad"
echo "i_fastsettle_na = $&ifs_na"

* ITOP into 1.0 V
alter Vtop dc = 1.0
op
let itlo = i(Vtop)*1e6
echo "itop_1v0_ua = $&itlo"

* ITOP against the top node's voltage, 0.5 V .. VDD - 0.1 V: its spread over
* 1.0 V .. VDD - 0.30 V and the headroom at which it falls by 3 %
let i97 = 0.97*itlo*1e-6
set i97s = "$&i97"
dc Vtop 0.5 $vsws 0.005
meas dc itmin min i(Vtop) from=1.0 to=$vhis
meas dc itmax max i(Vtop) from=1.0 to=$vhis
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
