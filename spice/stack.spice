* ---------------------------------------------------------------------------------------
* stack.spice  stacked input stage, three complementary pairs
* ---------------------------------------------------------------------------------------
.subckt stack VDD VSS INP INN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N ITOP FS FSB
+             CMO1 CMO2 CMO3 SG1 SG2 SG3 VBN VBNC VBP VBPC

* ---------------------------------------------------------------------------------------
* input devices
* ---------------------------------------------------------------------------------------
* Three complementary pairs in series share one current, so every input device amplifies
* and the 18 uA is spent once. Technique after "Very low noise, minimum power amplifiers
* for implantable medical applications", doctoral thesis, Universidad Nacional del Sur,
* 2016, chapter III, sections III.2 and III.3.1.
* 1600u/4u as 50 fingers of 32u. At 9 uA both types sit in weak inversion (gm ~260 uS
* NMOS, ~195 uS PMOS), and the area (6400 um2 each) keeps the gate-referred flicker near
* 10 nV/rtHz at 1 kHz. PMOS wells sit at their own pair's source, NMOS bulks at VSS.
* The INP-side devices drive OUTiN (both pull it down when INP rises) and the INN-side
* devices drive OUTiP, so OUTiP - OUTiN = +A (INP - INN).
* pair 1
XP1a   OUT1N GP1a ITOP ITOP sg13_hv_pmos w=1600u l=4u ng=50
XP1b   OUT1P GP1b ITOP ITOP sg13_hv_pmos w=1600u l=4u ng=50
XN1a   OUT1N GN1a SN1  VSS  sg13_hv_nmos w=1600u l=4u ng=50
XN1b   OUT1P GN1b SN1  VSS  sg13_hv_nmos w=1600u l=4u ng=50

* pair 2
XP2a   OUT2N GP2a SP2 SP2 sg13_hv_pmos w=1600u l=4u ng=50
XP2b   OUT2P GP2b SP2 SP2 sg13_hv_pmos w=1600u l=4u ng=50
XN2a   OUT2N GN2a SN2 VSS sg13_hv_nmos w=1600u l=4u ng=50
XN2b   OUT2P GN2b SN2 VSS sg13_hv_nmos w=1600u l=4u ng=50

* pair 3
XP3a   OUT3N GP3a SP3 SP3 sg13_hv_pmos w=1600u l=4u ng=50
XP3b   OUT3P GP3b SP3 SP3 sg13_hv_pmos w=1600u l=4u ng=50
XN3a   OUT3N GN3a SN3 VSS sg13_hv_nmos w=1600u l=4u ng=50
XN3b   OUT3P GN3b SN3 VSS sg13_hv_nmos w=1600u l=4u ng=50

* ---------------------------------------------------------------------------------------
* input coupling, 137 pF per gate
* ---------------------------------------------------------------------------------------
* 100 units of cap_cmim 30u x 30u (the generator's largest), as drawn.
* Top plate on INP or INN, bottom plate on the gate. The kit puts its 55 mohm at the top
* plate, and 100 of them in parallel (1,818 S) on a gate held only by pseudo-resistors
* left the operating point and the power-up unconverged; the bottom plate's ~1 pF to
* substrate is under 1 % of the gate node.
* Each gate carries ~19 pF of its own (Cgs + Cgb, and Cgd ~0.46 pF times 1 + A ~22 by
* Miller), so the divider is ~0.87 at tt and stays >= 0.85 with the MIM 10 % low (100 pF
* gave 0.84 at tt, 125 pF 0.849 at fast_cold).
XCP1a  INP GP1a cap_cmim w=30u l=30u m=100
XCP1b  INN GP1b cap_cmim w=30u l=30u m=100
XCN1a  INP GN1a cap_cmim w=30u l=30u m=100
XCN1b  INN GN1b cap_cmim w=30u l=30u m=100
XCP2a  INP GP2a cap_cmim w=30u l=30u m=100
XCP2b  INN GP2b cap_cmim w=30u l=30u m=100
XCN2a  INP GN2a cap_cmim w=30u l=30u m=100
XCN2b  INN GN2b cap_cmim w=30u l=30u m=100
XCP3a  INP GP3a cap_cmim w=30u l=30u m=100
XCP3b  INN GP3b cap_cmim w=30u l=30u m=100
XCN3a  INP GN3a cap_cmim w=30u l=30u m=100
XCN3b  INN GN3b cap_cmim w=30u l=30u m=100

* ---------------------------------------------------------------------------------------
* gate bias
* ---------------------------------------------------------------------------------------
* Each gate goes to its replica level through its own pseudo-resistor (stack_pr,
* >= 1.7e11 ohm at 70 C), a corner <= 6 mHz on ~154 pF (pseudo_r_stack.sp).
XPRP1a LP1 GP1a stack_pr
XPRP1b LP1 GP1b stack_pr
XPRN1a LN1 GN1a stack_pr
XPRN1b LN1 GN1b stack_pr
XPRP2a LP2 GP2a stack_pr
XPRP2b LP2 GP2b stack_pr
XPRN2a LN2 GN2a stack_pr
XPRN2b LN2 GN2b stack_pr
XPRP3a LP3 GP3a stack_pr
XPRP3b LP3 GP3b stack_pr
XPRN3a LN3 GN3a stack_pr
XPRN3b LN3 GN3b stack_pr

* ---------------------------------------------------------------------------------------
* fast-settle switches
* ---------------------------------------------------------------------------------------
* 1u/1u: on-resistance < 1 Mohm gives tau < 0.2 ms on 154 pF, and the charge released
* (~5 fF x 3 V) is ~0.1 mV on 154 pF. With FS high the replica branches charge their gates
* with their own 0.1 uA, and every loop is captured ~5-7 ms after VDD (stack_startup.sp).
* The off NMOS switches' junction leakage shifts their gates by -1 to -21 mV from the
* level (worst at 0 C, where the pseudo-resistor is largest), both gates of a pair alike.
* PMOS on FSB for levels near VDD (LN1 ~VDD - 0.15, LP1 ~VDD - 0.95, LN2 ~2 V), a
* transmission gate for LP2 (~1.1-1.6 V), NMOS on FS for LN3 (~1.1 V) and LP3 (~0.35 V).
* PMOS switch wells sit at the level node, so no junction of a gate net is forward or
* strongly reverse biased, and the well leakage is drawn from the replica, not the gate.
XFN1a  GN1a FSB LN1 LN1 sg13_hv_pmos w=1u l=1u
XFN1b  GN1b FSB LN1 LN1 sg13_hv_pmos w=1u l=1u
XFP1a  GP1a FSB LP1 LP1 sg13_hv_pmos w=1u l=1u
XFP1b  GP1b FSB LP1 LP1 sg13_hv_pmos w=1u l=1u
XFN2a  GN2a FSB LN2 LN2 sg13_hv_pmos w=1u l=1u
XFN2b  GN2b FSB LN2 LN2 sg13_hv_pmos w=1u l=1u
XFP2a  GP2a FSB LP2 LP2 sg13_hv_pmos w=1u l=1u
XFP2b  GP2b FSB LP2 LP2 sg13_hv_pmos w=1u l=1u
XFQ2a  GP2a FS  LP2 VSS sg13_hv_nmos w=1u l=1u
XFQ2b  GP2b FS  LP2 VSS sg13_hv_nmos w=1u l=1u
XFN3a  GN3a FS  LN3 VSS sg13_hv_nmos w=1u l=1u
XFN3b  GN3b FS  LN3 VSS sg13_hv_nmos w=1u l=1u
XFP3a  GP3a FS  LP3 VSS sg13_hv_nmos w=1u l=1u
XFP3b  GP3b FS  LP3 VSS sg13_hv_nmos w=1u l=1u

* ---------------------------------------------------------------------------------------
* loads and common-mode sense
* ---------------------------------------------------------------------------------------
* Equal 20 pF cap_cmim (15 units) from each output to VSS slow the output common mode (the
* CMFB plant is an integrator on this node), so each loop crosses near 100 kHz. The
* differential pole they set, 1/(2 pi 52k x ~24 pF) ~ 130 kHz, stays > 10 x 4 kHz.
XCo1a  OUT1P VSS cap_cmim w=30u l=30u m=15
XCo1b  OUT1N VSS cap_cmim w=30u l=30u m=15
XCo2a  OUT2P VSS cap_cmim w=30u l=30u m=15
XCo2b  OUT2N VSS cap_cmim w=30u l=30u m=15
XCo3a  OUT3P VSS cap_cmim w=30u l=30u m=15
XCo3b  OUT3N VSS cap_cmim w=30u l=30u m=15

* R_half = 52 kohm rppd (2u x 401u) from each output to Mi, the common-mode sense. Pair
* gain (gm_p + gm_n) x R_half x divider ~ 445u x 52k x 0.87 ~ 20.
XRL1p  OUT1P M1 VSS rppd w=2u l=401u
XRL1n  OUT1N M1 VSS rppd w=2u l=401u
XRL2p  OUT2P M2 VSS rppd w=2u l=401u
XRL2n  OUT2N M2 VSS rppd w=2u l=401u
XRL3p  OUT3P M3 VSS rppd w=2u l=401u
XRL3n  OUT3N M3 VSS rppd w=2u l=401u

* Common-mode reference Ri, the middle of each pair's own span: 2 x 10 Mohm rhigh
* (0.5u x 3382u). The 25-75 nA it bypasses is < 0.4 % of the pair's current.
XRC1t  ITOP R1  VSS rhigh w=0.5u l=3382u
XRC1b  R1   SN1 VSS rhigh w=0.5u l=3382u
XRC2t  SP2  R2  VSS rhigh w=0.5u l=3382u
XRC2b  R2   SN2 VSS rhigh w=0.5u l=3382u
XRC3t  SP3  R3  VSS rhigh w=0.5u l=3382u
XRC3b  R3   SN3 VSS rhigh w=0.5u l=3382u

* ---------------------------------------------------------------------------------------
* series devices
* ---------------------------------------------------------------------------------------
* Each carries the whole 18 uA and is sized to be in triode at the nominal drop, with a
* gate the CMFB can reach:
*  1: PMOS 36u/2u, S_N1 -> S_P2, 0.1 V, well at S_N1; gate ~S_N1 - 1.0 V (1.16 V at tt).
*  2: NMOS 11u/2u, S_N2 -> S_P3, 0.1 V; gate ~S_P3 + 1.2 V (2.16 V at tt).
*  3: NMOS 3u/2u, S_N3 -> VSS, 0.3 V; gate 1.13 V at tt; conducts 18 uA from 0.21 to
*     0.43 V of drop, so S_N3 follows the input common mode by +-150 mV (stack_cm.sp).
* A +-150 mV input common mode also moves drops 1 and 2 by -+30 mV (the NMOS sources
* follow their gates by ~1/n, the PMOS sources, wells tied, by ~1), within authority.
XS1    SP2 SG1 SN1 SN1 sg13_hv_pmos w=36u l=2u
XS2    SN2 SG2 SP3 VSS sg13_hv_nmos w=11u l=2u
XS3    SN3 SG3 VSS VSS sg13_hv_nmos w=3u  l=2u

* ---------------------------------------------------------------------------------------
* replica branches
* ---------------------------------------------------------------------------------------
* Four branches of 1/90 copies (17.78u/4u) of the input devices at 0.1 uA from unit cells
* copy the stack's own voltage relations: the same current density gives the same Vgs
* within a few mV, so each source node sits where its replica's source sits. Resistors
* are rppd 0.5u wide (1.946 mm per Mohm), +-10 %, +170 ppm/K, so each drop, the series
* drops included, tracks 0.1 uA x R.
* T: VDD - R_top 4.5M - PMOS1 replica - sink. LP1, and source TP = VDD - 0.45 V = S_P1;
*    ITOP needs 0.30 V, and 0.15 V more lets S_P1 follow a +150 mV input common mode.
XRt    VDD TP VSS rppd w=0.5u l=8757u
XRP1   LP1 LP1 TP TP sg13_hv_pmos w=17.78u l=4u
XUT    LP1 VBN VBNC VSS stack_usink

* U: VDD - R_u 1.5M - NMOS1 replica - R_ser1 1.0M - PMOS2 replica - sink.
*    LN1 = VDD - 0.15 V; UA = S_N1; UB = S_P2 = S_N1 - 0.10 V; LP2.
XRu    VDD LN1 VSS rppd w=0.5u l=2919u
XRN1   LN1 LN1 UA VSS sg13_hv_nmos w=17.78u l=4u
XRs1   UA  UB  VSS rppd w=0.5u l=1946u
XRP2   LP2 LP2 UB UB  sg13_hv_pmos w=17.78u l=4u
XUU    LP2 VBN VBNC VSS stack_usink

* V: source - NMOS2 replica - R_ser2 1.0M - PMOS3 replica - R_b3 3.5M - VSS.
*    LN2; VC = S_N2 = S_P3 + 0.10 V; VD = S_P3; LP3 = 0.35 V.
XUV    LN2 VBP VBPC VDD stack_usource
XRN2   LN2 LN2 VC VSS sg13_hv_nmos w=17.78u l=4u
XRs2   VC  VD  VSS rppd w=0.5u l=1946u
XRP3   LP3 LP3 VD VD  sg13_hv_pmos w=17.78u l=4u
XRb3   LP3 VSS VSS rppd w=0.5u l=6811u

* W: source - NMOS3 replica - R_s3 3.0M - VSS. LN3; VE = S_N3 = 0.30 V.
XUW    LN3 VBP VBPC VDD stack_usource
XRN3   LN3 LN3 VE VSS sg13_hv_nmos w=17.78u l=4u
XRs3   VE VSS VSS rppd w=0.5u l=5838u

* ---------------------------------------------------------------------------------------
* CMFB amplifiers
* ---------------------------------------------------------------------------------------
* Amplifier i compares Mi with Ri and drives CMOi, which the top netlist alone joins to
* SGi, so that a bench can break each loop.
* A high output common mode means the NMOS pair conducts too little, so its source must
* fall: series 1 (PMOS) needs its gate lower, series 2 and 3 (NMOS) higher.
* One OTA per pair from unit cells (0.1 uA tail), with high DC gain, so the output may sit
* wherever its series gate needs and the common-mode error stays < 2 mV. The plant
* (series gate -> output common mode, loaded by 2 x 22 pF) is an integrator, so a lag-lead
* network at the output (R_z 500 kohm rhigh + C_z 20 pF to VSS) puts the OTA's own pole
* (its output resistance on C_z) at a few Hz, and the zero 1/(2 pi R_z C_z) ~ 16 kHz
* restores the phase. Above it the OTA is a gain of gm x R_z ~ 0.7, and each loop crosses
* near 100 kHz (stack_cmfb.sp).
* C_z returns to VSS. Returned to the series device's source it couples that node's motion
* back into the gate, and loop 2 loses its margin.
* Input devices are wide weak-inversion pairs (offset ~1 mV, 7 mV.um / sqrt(WL)); mirrors
* are long (w=1-2u, l=10u) for matching at 0.05 uA.

* CMFB 1: symmetric OTA, NMOS input (M1 ~VDD - 0.7 V, tail ~1.7 V), 0.2 uA. Output CMO1
* ~1.15 V (series 1 PMOS gate) is below the input pair's tail, hence the fold.
* M1 on side A: A's current is folded down and pulls CMO1 (high M1 -> lower PMOS gate).
XU1t   T1 VBN VBNC VSS stack_usink
XA1a   DA1  M1  T1  VSS sg13_hv_nmos w=20u l=2u
XA1b   DB1  R1  T1  VSS sg13_hv_nmos w=20u l=2u
XA1c   DA1  DA1 VDD VDD sg13_hv_pmos w=2u  l=10u
XA1d   DB1  DB1 VDD VDD sg13_hv_pmos w=2u  l=10u
XA1e   DC1  DA1 VDD VDD sg13_hv_pmos w=2u  l=10u
XA1f   CMO1 DB1 VDD VDD sg13_hv_pmos w=2u  l=10u
XA1g   DC1  DC1 VSS VSS sg13_hv_nmos w=1u  l=10u
XA1h   CMO1 DC1 VSS VSS sg13_hv_nmos w=1u  l=10u
XZ1    CMO1 Z1 VSS rhigh w=0.5u l=169u
XCZ1   Z1 VSS cap_cmim w=30u l=30u m=15

* CMFB 2: five-device OTA, NMOS input (M2 ~1.3-1.9 V, tail >= 0.5 V), PMOS mirror load,
* 0.1 uA. Output CMO2 ~2.2 V (series 2 NMOS gate) sits inside its range.
* M2 on the diode side: high M2 -> CMO2 up -> series 2 conducts harder.
XU2t   T2 VBN VBNC VSS stack_usink
XA2a   DA2  M2  T2  VSS sg13_hv_nmos w=20u l=2u
XA2b   CMO2 R2  T2  VSS sg13_hv_nmos w=20u l=2u
XA2c   DA2  DA2 VDD VDD sg13_hv_pmos w=2u  l=10u
XA2d   CMO2 DA2 VDD VDD sg13_hv_pmos w=2u  l=10u
XZ2    CMO2 Z2 VSS rhigh w=0.5u l=169u
XCZ2   Z2 VSS cap_cmim w=30u l=30u m=15

* CMFB 3: symmetric OTA, PMOS input (M3 ~0.65 V, tail ~1.25 V), 0.2 uA. Output CMO3
* ~1.1 V (series 3 NMOS gate) may need to rise above the tail when the input common mode
* falls, hence the full-range symmetric output.
* M3 on side B: B's current pulls CMO3 directly (high M3 -> less pull -> CMO3 up).
XU3t   T3 VBP VBPC VDD stack_usource
XA3a   DA3  R3  T3  T3  sg13_hv_pmos w=10u l=4u
XA3b   DB3  M3  T3  T3  sg13_hv_pmos w=10u l=4u
XA3c   DA3  DA3 VSS VSS sg13_hv_nmos w=1u  l=10u
XA3d   DB3  DB3 VSS VSS sg13_hv_nmos w=1u  l=10u
XA3e   DC3  DA3 VSS VSS sg13_hv_nmos w=1u  l=10u
XA3f   CMO3 DB3 VSS VSS sg13_hv_nmos w=1u  l=10u
XA3g   DC3  DC3 VDD VDD sg13_hv_pmos w=2u  l=10u
XA3h   CMO3 DC3 VDD VDD sg13_hv_pmos w=2u  l=10u
XZ3    CMO3 Z3 VSS rhigh w=0.5u l=169u
XCZ3   Z3 VSS cap_cmim w=30u l=30u m=15

.ends stack

* ---------------------------------------------------------------------------------------
* pseudo-resistor
* ---------------------------------------------------------------------------------------
* One hv PMOS 1u/4u, gate and well at the level side A, drain at the gate side B. For B
* below A it is off at Vsg = 0 (a reverse-biased p+/n-well junction in parallel); for B
* above A it stays off until B - A nears Vth (~0.7 V), far beyond the +-150 mV common-mode
* window. R ~1e13 ohm at 27 C, ~4e11 ohm at 70 C (tt; ~1.7e11 at fast_hot), a corner
* <= 6 mHz on the ~154 pF gate node (pseudo_r_stack.sp).
* Keep it a single device: a two-device back-to-back element leaves a middle node held by
* two off devices only, and ngspice's DC operating point then fails (gmin and source
* stepping both fail).
.subckt stack_pr A B
XM1 B A A A sg13_hv_pmos w=1u l=4u
.ends stack_pr

* ---------------------------------------------------------------------------------------
* unit cells of doc/blocks.md, 0.1 uA each
* ---------------------------------------------------------------------------------------
.subckt stack_usink OUT VBN VBNC VSS
XMN  D   VBN  VSS VSS sg13_hv_nmos w=1u l=10u
XMNC OUT VBNC D   VSS sg13_hv_nmos w=1u l=2u
.ends stack_usink

.subckt stack_usource OUT VBP VBPC VDD
XMP  D   VBP  VDD VDD sg13_hv_pmos w=2u l=10u
XMPC OUT VBPC D   VDD sg13_hv_pmos w=2u l=2u
.ends stack_usource
