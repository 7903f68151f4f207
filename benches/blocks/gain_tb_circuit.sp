* ---------------------------------------------------------------------------------------
* gain_tb_circuit.sp  bench circuit shared by the gain-stage decks
* ---------------------------------------------------------------------------------------
* Included after the corner, biasstub.spice and spice/gain.spice by gain_settle.sp,
* gain_ac.sp, gain_loop.sp and gain_noise.sp.

VDD VDD 0 {vdd}
XB VDD 0 VBN VBNC VBP VBPC ITOP VREF VB FSX FSBX biasstub
* the stub's ideal ITOP needs a node to flow into
VTOP ITOP 0 1.5
* 1 Gohm helpers on the stub's mirror gates (< 1 % of its 0.1 uA): without them the
* first Newton step at VBN diverges (NaN) and the operating point search starts badly
RBN VBN 0 1g noisy=0
RBP VBP VDD 1g noisy=0
* fast-settle from the bench: the DC value (off) serves .op, .ac and .noise; the waveform
* serves only gain_settle.sp's transient, which starts with FS held high (the reset mode)
* and releases it at 1 ms (the stage follows ~0.9 ms later)
VFS FS 0 dc 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
VFSB FSB 0 dc {vdd} pwl(0 0 1m 0 1.001m {vdd})
* RANGE levels through 10 kohm
VRGH RGH 0 {vdd}
RRGH RGH RANGEH 10k noisy=0
VRGL RGL 0 dc 0
RRGL RGL RANGEL 10k noisy=0

* Four copies: H1, H2 in high range, L1, L2 in low range. SUMP/SUMN: 80 kohm (the
* summer's diode loads) from 0.7 V sources VSP/VSN, which carry the test signal when a
* deck sets their ac magnitude. GO load: 20 pF into a node held by 80 Mohm to VREF (the
* buffer's high-pass), and 2 pF. In each copy a 0 V source Vi sits between GO (a) and
* FB (b) and a current source Ii injects into FB, for Tian's loop-gain runs (1: Vi ac 1;
* 2: Ii ac 1); with both at ac 0, FB = GO.
* copy H1
VDDH1 VDDH1 0 {vdd}
XGH1 VDDH1 0 SUMPH1 SUMNH1 RANGEH GOH1 FBH1 VREF FS FSB VBN VBNC VBP VBPC gain
VSPH1 SPH1 0 dc 0.7 ac 0
VSNH1 SNH1 0 dc 0.7 ac 0
RSPH1 SPH1 SUMPH1 80k noisy=0
RSNH1 SNH1 SUMNH1 80k noisy=0
CHPH1 GOH1 XH1 20p
RHPH1 XH1 VREF 80meg noisy=0
CGOH1 GOH1 0 2p
ViH1 FBH1 GOH1 dc 0 ac 0
IiH1 0 FBH1 dc 0 ac 0

* copy H2
VDDH2 VDDH2 0 {vdd}
XGH2 VDDH2 0 SUMPH2 SUMNH2 RANGEH GOH2 FBH2 VREF FS FSB VBN VBNC VBP VBPC gain
VSPH2 SPH2 0 dc 0.7 ac 0
VSNH2 SNH2 0 dc 0.7 ac 0
RSPH2 SPH2 SUMPH2 80k noisy=0
RSNH2 SNH2 SUMNH2 80k noisy=0
CHPH2 GOH2 XH2 20p
RHPH2 XH2 VREF 80meg noisy=0
CGOH2 GOH2 0 2p
ViH2 FBH2 GOH2 dc 0 ac 0
IiH2 0 FBH2 dc 0 ac 0

* copy L1
VDDL1 VDDL1 0 {vdd}
XGL1 VDDL1 0 SUMPL1 SUMNL1 RANGEL GOL1 FBL1 VREF FS FSB VBN VBNC VBP VBPC gain
VSPL1 SPL1 0 dc 0.7 ac 0
VSNL1 SNL1 0 dc 0.7 ac 0
RSPL1 SPL1 SUMPL1 80k noisy=0
RSNL1 SNL1 SUMNL1 80k noisy=0
CHPL1 GOL1 XL1 20p
RHPL1 XL1 VREF 80meg noisy=0
CGOL1 GOL1 0 2p
ViL1 FBL1 GOL1 dc 0 ac 0
IiL1 0 FBL1 dc 0 ac 0

* copy L2
VDDL2 VDDL2 0 {vdd}
XGL2 VDDL2 0 SUMPL2 SUMNL2 RANGEL GOL2 FBL2 VREF FS FSB VBN VBNC VBP VBPC gain
VSPL2 SPL2 0 dc 0.7 ac 0
VSNL2 SNL2 0 dc 0.7 ac 0
RSPL2 SPL2 SUMPL2 80k noisy=0
RSNL2 SNL2 SUMNL2 80k noisy=0
CHPL2 GOL2 XL2 20p
RHPL2 XL2 VREF 80meg noisy=0
CGOL2 GOL2 0 2p
ViL2 FBL2 GOL2 dc 0 ac 0
IiL2 0 FBL2 dc 0 ac 0

* gmin: the default 1e-12 S across every junction would carry picoamperes, a thousand
* times the pseudo-resistors' current; itl1: room for the gmin stepping
.option gmin=1e-17 itl1=500
