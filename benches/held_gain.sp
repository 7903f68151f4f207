held_gain: aid-free DC levels of the gain stage's held nodes, both ranges
* ---------------------------------------------------------------------------------------
* held_gain.sp  aid-free DC levels of the gain stage's held nodes, loop broken at FB
* ---------------------------------------------------------------------------------------

* supply and bias
Vdd    vdd 0 {vdd}
Bibias vdd ibias i = 1u*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Xbias  vdd 0 ibias itop vref vb fs fsb vbn vbnc vbp vbpc bias
Vtop   itop 0 {vdd-0.45}

* inputs at the summer's output level through its diode loads (~80 kohm); RANGE through
* 10 kohm, high for rng = 1 and low for rng = 0 (the row runs both). Each range is a run of
* its own: after a change of RANGE within one run, the next operating point failed.
Vsp    sp 0 0.7
Vsn    sn 0 0.7
Rsp    sp sump 80k
Rsn    sn sumn 80k
Vrange rs 0 {rng*vdd}
Rrange rs range 10k

* The gain stage with its loop broken at FB, which an ideal buffer holds at VREF, the
* level that GO keeps in the closed loop (within the OTA's offset). Nothing on XN, XP,
* RMN or RMP connects to GO, so their currents are those of the closed loop; GO, open-
* loop, goes to a rail and is not judged. GO is loaded by the buffer into 5 pF.
Efb    fb 0 vref 0 1
Xgain  vdd 0 sump sumn range go fb vref fs fsb vbn vbnc vbp vbpc gain
Xbuf   vdd 0 go out vb vbn vbnc vbp vbpc buffer
Cl     out 0 5p

* The aid-free level of a held node is where a source on it carries no current.
* Each of XN and XP gets a source at VREF (dv = 0): the operating point gives the
* source's current I0, and a 1 uHz AC step on the source the node's own conductance g to
* everything else; the level's distance is |I0/g|, linearised at the designed level, so
* valid while it is small. Newton is only asked for the operating point with the nodes
* driven: a DC sweep of the sources' level, tried first, failed at some corners after its
* first point, and an operating point with the nodes free failed on every start tried.
Evn    vn 0 vref 0 1
Evp    vp 0 vref 0 1
Vdv    dv 0 dc 0 ac 1
Edn    dn vn dv 0 1
Edp    dp vp dv 0 1
Vxn    dn xgain.xn 0
Vxp    dp xgain.xp 0

* The default gmin (1e-12 S across every junction) would carry picoamperes across
* junctions that hold femtoamperes, so it is lowered.
.option gmin=1e-19

* Newton's first guess for the bias block, its live state at tt, every node. From zero,
* ngspice's operating point can land on a zero-current equilibrium (VREF ~0 V, VBN
* ~1.45 V, VBNC ~0.5 V, the IBIAS diode's cascode starved), which a transient leaves
* within 1 ms; these values steer it to the live one.
.nodeset v(vref)=1.45 v(vb)=0.95 v(vbn)=0.72 v(vbnc)=0.97 v(vbp)={vdd-0.83}
.nodeset v(vbpc)={vdd-1.09} v(fs)=0 v(fsb)={vdd} v(xbias.vbr)={vdd-1.05}
.nodeset v(xbias.nr)=0.28 v(xbias.nn1)=0.29 v(xbias.nn2)=0.29 v(xbias.nn3)=0.29
.nodeset v(xbias.nn4)=0.29 v(xbias.ngr)=0.28 v(xbias.pr)={vdd-0.27} v(xbias.nb1)={vdd-0.27}
.nodeset v(xbias.level)=1.08 v(xbias.reset)=0 v(xbias.run)=0 v(xbias.done)={vdd}
.nodeset v(xbias.ngr1)=0.02 v(xbias.ngr2)=0.045 v(xbias.ngr3)=0.08 v(xbias.nbb)={vdd-0.27}
.nodeset v(xbias.nrp)={vdd-0.27} v(xbias.pgr)={vdd-0.27} v(xbias.vbt)={vdd-0.72}
.nodeset v(xbias.vbtc)={vdd-0.88} v(xbias.tr)={vdd-0.14} v(xbias.tm)={vdd-0.14}
.nodeset v(xbias.fsd)=0 v(xbias.fsbd)={vdd} v(xbias.nlu)={vdd} v(xbias.y)={vdd} v(xbias.z)={vdd}
.nodeset v(xbias.ttail)={vdd} v(xbias.tma)=0.22 v(xbias.sense)={0.444*vdd} v(xbias.trip)={0.555*vdd}
.nodeset v(xbias.dtop)={vdd} v(xbias.dma)={vdd-0.75} v(xbias.dtail)=0.76 v(xbias.dsw)=0.015

* GO, open-loop with both inputs at VREF, rests on the OTA's offset: at VSS, where this
* guess puts it (without it, Newton failed at slow_cold in low range)
.nodeset v(go)=0 v(out)=0

* the range logic's own levels in each range, and the reset logic's after fast-settle
.nodeset v(xgain.ra)={rng*vdd} v(xgain.rb)={(1-rng)*vdd} v(xgain.drs)={(1-rng)*vdd}
.nodeset v(xgain.rdb)={rng*vdd} v(xgain.rdn)={(1-rng)*vdd} v(xgain.rd)={rng*vdd}
.nodeset v(xgain.p)=0 v(xgain.s)=0 v(xgain.sb)={vdd} v(xgain.fsd)=0

.control
set num_threads=1
op
* a bias block that is not live leaves "none", which ngspice cannot evaluate: the run
* is void
set live = 1
if v(vref) < 1
  set live = none
end
let xn_i0 = i(vxn)
let xp_i0 = i(vxp)
ac lin 1 1u 1u
let xn_g = real(i(vxn))
let xn_mv = 1000*abs(op1.xn_i0/xn_g)
let xp_g = real(i(vxp))
let xp_mv = 1000*abs(op1.xp_i0/xp_g)
let worst_mv = 0
let worst_mv = max(worst_mv, xn_mv)
echo "xn_mv = $&xn_mv"
let worst_mv = max(worst_mv, xp_mv)
echo "xp_mv = $&xp_mv"
let worst_mv = worst_mv*$live
echo "worst_mv = $&worst_mv"
.endc
