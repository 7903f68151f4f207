held_summer: aid-free DC levels of the summer's coupled gates
* ---------------------------------------------------------------------------------------
* held_summer.sp  aid-free DC levels of the summer's coupled gates
* ---------------------------------------------------------------------------------------

* supply and bias
Vdd    vdd 0 {vdd}
Bibias vdd ibias i = 1u*(1 - exp(-max(v(vdd) - v(ibias), 0)/50m))
Xbias  vdd 0 ibias itop vref vb fs fsb vbn vbnc vbp vbpc bias
Vtop   itop 0 {vdd-0.45}

* stack outputs at their common-mode levels (tt), through ~50 kohm as the rppd loads
Vo1    o1 0 2.3
Vo2    o2 0 1.4
Vo3    o3 0 0.7
Ro1p   o1 out1p 52k
Ro1n   o1 out1n 52k
Ro2p   o2 out2p 52k
Ro2n   o2 out2n 52k
Ro3p   o3 out3p 52k
Ro3n   o3 out3n 52k

* summer, loaded by the gain stage's input capacitors
Xsum   vdd 0 out1p out1n out2p out2n out3p out3n sump sumn fs fsb vbn vbnc vbp vbpc summer
Csp    sump 0 14.5p
Csn    sumn 0 14.5p

* The aid-free level of a held node is where a source on it carries no current.
* Each of the six gates gets a source at VSB (dv = 0): the operating point gives the
* source's current I0, and a 1 uHz AC step on the source the node's own conductance g to
* everything else; the level's distance is |I0/g|, linearised at the designed level, so
* valid while it is small. Newton is only asked for the operating point with the nodes
* driven: a DC sweep of the sources' level, tried first, failed at some corners after its
* first point; the same method as held_gain.sp.
Evsb   vs 0 xsum.vsb 0 1
Vdv    dv 0 dc 0 ac 1
Edg1p   dg1p vs dv 0 1
Edg1n   dg1n vs dv 0 1
Edg2p   dg2p vs dv 0 1
Edg2n   dg2n vs dv 0 1
Edg3p   dg3p vs dv 0 1
Edg3n   dg3n vs dv 0 1
Vg1p   dg1p xsum.g1p 0
Vg1n   dg1n xsum.g1n 0
Vg2p   dg2p xsum.g2p 0
Vg2n   dg2n xsum.g2n 0
Vg3p   dg3p xsum.g3p 0
Vg3n   dg3n xsum.g3n 0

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

* Newton's first guess for the summer: VSB, SUMP, SUMN and T1 near their tt levels
* (benches/blocks/summer_ac.sp), T2 and T3 a little lower. Without them the bias block
* still landed on its zero-current state at fast_cold.
.nodeset v(xsum.vsb)=0.70 v(sump)=0.62 v(sumn)=0.62 v(xsum.t1)=1.25 v(xsum.t2)=1.2
.nodeset v(xsum.t3)=1.15

.control
set num_threads=1
op
* a bias block that is not live leaves "none", which ngspice cannot evaluate: the run
* is void
set live = 1
if v(vref) < 1
  set live = none
end
let g1p_i0 = i(vg1p)
let g1n_i0 = i(vg1n)
let g2p_i0 = i(vg2p)
let g2n_i0 = i(vg2n)
let g3p_i0 = i(vg3p)
let g3n_i0 = i(vg3n)
ac lin 1 1u 1u
let g1p_g = real(i(vg1p))
let g1p_mv = 1000*abs(op1.g1p_i0/g1p_g)
let g1n_g = real(i(vg1n))
let g1n_mv = 1000*abs(op1.g1n_i0/g1n_g)
let g2p_g = real(i(vg2p))
let g2p_mv = 1000*abs(op1.g2p_i0/g2p_g)
let g2n_g = real(i(vg2n))
let g2n_mv = 1000*abs(op1.g2n_i0/g2n_g)
let g3p_g = real(i(vg3p))
let g3p_mv = 1000*abs(op1.g3p_i0/g3p_g)
let g3n_g = real(i(vg3n))
let g3n_mv = 1000*abs(op1.g3n_i0/g3n_g)
let worst_mv = 0
let worst_mv = max(worst_mv, g1p_mv)
echo "g1p_mv = $&g1p_mv"
let worst_mv = max(worst_mv, g1n_mv)
echo "g1n_mv = $&g1n_mv"
let worst_mv = max(worst_mv, g2p_mv)
echo "g2p_mv = $&g2p_mv"
let worst_mv = max(worst_mv, g2n_mv)
echo "g2n_mv = $&g2n_mv"
let worst_mv = max(worst_mv, g3p_mv)
echo "g3p_mv = $&g3p_mv"
let worst_mv = max(worst_mv, g3n_mv)
echo "g3n_mv = $&g3n_mv"
let worst_mv = worst_mv*$live
echo "worst_mv = $&worst_mv"
.endc
