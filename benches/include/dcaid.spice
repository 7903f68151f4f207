* ---------------------------------------------------------------------------------------
* dcaid.spice  operating-point aids across every pseudo-resistor
* ---------------------------------------------------------------------------------------
* Bench only, never in a block. Each pseudo-resistor of the IP holds its node with
* 1e11-1e16 ohm only, and on such nodes Newton's iteration does not converge; the
* operating point then falls back to a transient one that leaves the coupled gates
* wherever the supply step pushed them.
* The deck also includes one definition of the subcircuit aid: aid_ac.spice for
* small-signal benches or aid_tran.spice for transient ones.
* With the aids each gate sits exactly at its bias level in the operating point, so the
* pseudo-resistors' leakage offsets (a few mV) are left out. The start-up bench, which
* starts from zero charge, uses no aid.

* stack gates
Xaid1  xdut.xcore.xstk.gp1a xdut.xcore.xstk.lp1 aidctl aid
Xaid2  xdut.xcore.xstk.gp1b xdut.xcore.xstk.lp1 aidctl aid
Xaid3  xdut.xcore.xstk.gn1a xdut.xcore.xstk.ln1 aidctl aid
Xaid4  xdut.xcore.xstk.gn1b xdut.xcore.xstk.ln1 aidctl aid
Xaid5  xdut.xcore.xstk.gp2a xdut.xcore.xstk.lp2 aidctl aid
Xaid6  xdut.xcore.xstk.gp2b xdut.xcore.xstk.lp2 aidctl aid
Xaid7  xdut.xcore.xstk.gn2a xdut.xcore.xstk.ln2 aidctl aid
Xaid8  xdut.xcore.xstk.gn2b xdut.xcore.xstk.ln2 aidctl aid
Xaid9  xdut.xcore.xstk.gp3a xdut.xcore.xstk.lp3 aidctl aid
Xaid10 xdut.xcore.xstk.gp3b xdut.xcore.xstk.lp3 aidctl aid
Xaid11 xdut.xcore.xstk.gn3a xdut.xcore.xstk.ln3 aidctl aid
Xaid12 xdut.xcore.xstk.gn3b xdut.xcore.xstk.ln3 aidctl aid

* summer gates
Xaid13 xdut.xcore.xsum.g1p xdut.xcore.xsum.vsb aidctl aid
Xaid14 xdut.xcore.xsum.g1n xdut.xcore.xsum.vsb aidctl aid
Xaid15 xdut.xcore.xsum.g2p xdut.xcore.xsum.vsb aidctl aid
Xaid16 xdut.xcore.xsum.g2n xdut.xcore.xsum.vsb aidctl aid
Xaid17 xdut.xcore.xsum.g3p xdut.xcore.xsum.vsb aidctl aid
Xaid18 xdut.xcore.xsum.g3n xdut.xcore.xsum.vsb aidctl aid

* gain stage's feedback elements and their middle nodes
* They run from FB, which is the net xdut.go in eng_afe and in eng_afe_open.
Xaid19 xdut.xcore.xgain.xn  xdut.go         aidctl aid
Xaid20 xdut.xcore.xgain.rmn xdut.go         aidctl aid
Xaid21 xdut.xcore.xgain.xp  xdut.xcore.vref aidctl aid
Xaid22 xdut.xcore.xgain.rmp xdut.xcore.vref aidctl aid
