* ---------------------------------------------------------------------------------------
* summer.spice  summing stage of the three stacked pairs
* ---------------------------------------------------------------------------------------
.subckt summer VDD VSS OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N SUMP SUMN FS FSB
+              VBN VBNC VBP VBPC

* ---------------------------------------------------------------------------------------
* coupling capacitors
* ---------------------------------------------------------------------------------------
* Cc is 20 pF (a 115.5 um square), ten times the input pair's ~1.5 pF gate load, so the
* divider is ~0.93. The bottom plate (MINUS) faces the stack's output, which drives its
* parasitic; the top plate is the gate.
XCc1p  G1P OUT1P cap_cmim w=115.5u l=115.5u
XCc1n  G1N OUT1N cap_cmim w=115.5u l=115.5u
XCc2p  G2P OUT2P cap_cmim w=115.5u l=115.5u
XCc2n  G2N OUT2N cap_cmim w=115.5u l=115.5u
XCc3p  G3P OUT3P cap_cmim w=115.5u l=115.5u
XCc3n  G3N OUT3N cap_cmim w=115.5u l=115.5u

* bottom-plate parasitic of each 13,300 um2 MIM (estimate, ~15 aF/um2)
XCb1p  OUT1P VSS cparasitic c=200f
XCb1n  OUT1N VSS cparasitic c=200f
XCb2p  OUT2P VSS cparasitic c=200f
XCb2n  OUT2N VSS cparasitic c=200f
XCb3p  OUT3P VSS cparasitic c=200f
XCb3n  OUT3N VSS cparasitic c=200f

* estimated wire loads
XCw1p  G1P VSS cparasitic c=30f
XCw1n  G1N VSS cparasitic c=30f
XCw2p  G2P VSS cparasitic c=30f
XCw2n  G2N VSS cparasitic c=30f
XCw3p  G3P VSS cparasitic c=30f
XCw3n  G3N VSS cparasitic c=30f

* ---------------------------------------------------------------------------------------
* gate level VSB ~0.8 V
* ---------------------------------------------------------------------------------------
* One unit source into a diode-connected PMOS (gate and drain at VSS, well at VSB) puts
* the input pairs' common sources ~0.45 V higher, so their drains at the loads' ~0.65 V
* keep > 0.5 V of Vsd, and the tails keep their 0.45 V of compliance up to VDD - 0.45 V.
XMbs1  VSBD VBP  VDD  VDD sg13_hv_pmos w=2u l=10u
XMbs2  VSB  VBPC VSBD VDD sg13_hv_pmos w=2u l=2u
XMbd   VSB  VSS  VSS  VSB sg13_hv_pmos w=4u l=4u
XCvsb  VSB VSS cap_cmim w=40u l=40u
XCwvsb VSB VSS cparasitic c=100f

* ---------------------------------------------------------------------------------------
* pseudo-resistors, each gate to VSB
* ---------------------------------------------------------------------------------------
* One diode-connected 10u/1u PMOS per gate (gate, drain and well at the gate, source at
* VSB): ~3e12 ohm at 0 C, ~3e11 at 27 C and ~1e10 at 70 C near zero bias
* (pseudo_r_summer.sp). The coupling corner on 20 pF is then ~0.7 Hz at 70 C, far below
* the 100 Hz band edge, and its noise (~10 nV/rtHz at a gate at 1 kHz) is small beside
* the stage's 52 nV. Fast-settle sets the level at power-up.
* Keep them this low: 1u/10u devices (~2e14 ohm at 0 C), a well at VSB or two devices back
* to back (a floating middle node) leave the gates so loosely held that ngspice's
* operating point fails at the cold corners.
XPr1p  G1P G1P VSB G1P sg13_hv_pmos w=10u l=1u
XPr1n  G1N G1N VSB G1N sg13_hv_pmos w=10u l=1u
XPr2p  G2P G2P VSB G2P sg13_hv_pmos w=10u l=1u
XPr2n  G2N G2N VSB G2N sg13_hv_pmos w=10u l=1u
XPr3p  G3P G3P VSB G3P sg13_hv_pmos w=10u l=1u
XPr3n  G3N G3N VSB G3N sg13_hv_pmos w=10u l=1u

* ---------------------------------------------------------------------------------------
* fast-settle switches, each gate to VSB
* ---------------------------------------------------------------------------------------
* Gate and VSB both sit near 0.8 V, where an NMOS with FS = VDD is well on. Minimum width
* (0.6u/1u) keeps charge injection and off leakage small, ~50 uV of injected charge on
* 20 pF at release.
XSw1p  G1P FS VSB VSS sg13_hv_nmos w=0.6u l=1u
XSw1n  G1N FS VSB VSS sg13_hv_nmos w=0.6u l=1u
XSw2p  G2P FS VSB VSS sg13_hv_nmos w=0.6u l=1u
XSw2n  G2N FS VSB VSS sg13_hv_nmos w=0.6u l=1u
XSw3p  G3P FS VSB VSS sg13_hv_nmos w=0.6u l=1u
XSw3n  G3N FS VSB VSS sg13_hv_nmos w=0.6u l=1u

* ---------------------------------------------------------------------------------------
* input pairs
* ---------------------------------------------------------------------------------------
* 200u/4u (ng=10) at 0.3 uA each, deep in weak inversion (gm ~9 uS); 800 um2 of gate keeps
* the flicker near the thermal floor at 1 kHz, 52 nV/rtHz at the summer's input at tt
* (summer_ac.sp).
* Pair i's + side (from OUTiP) drains into SUMN, so a rise of OUTiP over OUTiN raises SUMN
* over SUMP on each side.
* Tails are six PMOS unit sources each (0.6 uA); with the VSB branch's 0.1 uA the block
* draws 1.9 uA at tt.
* pair 1
XMt1a  T1D  VBP  VDD VDD sg13_hv_pmos w=2u   l=10u m=6
XMt1b  T1   VBPC T1D VDD sg13_hv_pmos w=2u   l=2u  m=6
XMi1p  SUMN G1P  T1  T1  sg13_hv_pmos w=200u l=4u  ng=10
XMi1n  SUMP G1N  T1  T1  sg13_hv_pmos w=200u l=4u  ng=10

* pair 2
XMt2a  T2D  VBP  VDD VDD sg13_hv_pmos w=2u   l=10u m=6
XMt2b  T2   VBPC T2D VDD sg13_hv_pmos w=2u   l=2u  m=6
XMi2p  SUMN G2P  T2  T2  sg13_hv_pmos w=200u l=4u  ng=10
XMi2n  SUMP G2N  T2  T2  sg13_hv_pmos w=200u l=4u  ng=10

* pair 3
XMt3a  T3D  VBP  VDD VDD sg13_hv_pmos w=2u   l=10u m=6
XMt3b  T3   VBPC T3D VDD sg13_hv_pmos w=2u   l=2u  m=6
XMi3p  SUMN G3P  T3  T3  sg13_hv_pmos w=200u l=4u  ng=10
XMi3n  SUMP G3N  T3  T3  sg13_hv_pmos w=200u l=4u  ng=10

* ---------------------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------------------
* Each side collects 3 x 0.3 = 0.9 uA. A long NMOS bleed on VBN takes ~0.3 uA of it (three
* unit cells' worth), and the PMOS diode load (gate and drain at VSS, well at its source)
* carries the rest, I_L ~0.5 uA. Each pair's own gain is (I_S/2)/I_L, a ratio of currents
* of one device type in weak inversion, so it tracks over corners (n and UT cancel).
* The bleed is trimmed for an own gain of 1.98 with the coupling divider included
* (summer_ac.sp), which puts the whole chain at ~80.2 dB at tt with the stack extracted;
* 9u/30u (1.80) left fast_hot only 0.06 dB inside its limit.
* 200u/10u keeps the load in weak inversion like the input devices, so both share one
* slope factor, and its 2000 um2 keep its flicker low.
XMlp   SUMP VSS VSS SUMP sg13_hv_pmos w=200u l=10u ng=4
XMln   SUMN VSS VSS SUMN sg13_hv_pmos w=200u l=10u ng=4

* One 10.4u/30u bleed, not unit cells: four 1u/10u units (40 um2) were the stage's largest
* flicker source. No cascode, because the outputs sit only ~0.6 V above VSS, under a
* cascode's 0.45 V of compliance plus margin.
XMbp   SUMP VBN VSS VSS sg13_hv_nmos w=10.4u l=30u
XMbn   SUMN VBN VSS VSS sg13_hv_nmos w=10.4u l=30u

* estimated wire loads
XCwsp  SUMP VSS cparasitic c=50f
XCwsn  SUMN VSS cparasitic c=50f
.ends summer
