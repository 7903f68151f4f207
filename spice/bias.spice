* ---------------------------------------------------------------------------------------
* bias.spice  bias lines, ITOP, references and power-on fast-settle
* ---------------------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS ITOP VREF VB FS FSB VBN VBNC VBP VBPC

* ---------------------------------------------------------------------------------------
* NMOS reference: IBIAS into a wide-swing cascode diode of 10 unit cells
* ---------------------------------------------------------------------------------------
* Mirror device and cascode are the unit cell (m=10 for 1 uA), so every unit sink copies
* IBIAS/10 with the same mirror Vds (VBNC - Vgs of the cascode, ~0.28 V).
XMNR  nr    IBIAS VSS VSS sg13_hv_nmos w=1u l=10u m=10
XMNRC IBIAS VBNC  nr  VSS sg13_hv_nmos w=1u l=2u  m=10

* Link from the diode node to the VBN line, which keeps the bench pin and the bias line
* apart; ~0.2 kohm x ~3 pF puts its pole far above the diode loop (~1 MHz, estimated).
* Do not raise it: a 100 kohm link (a filter on the line) left the whole circuit's
* operating point unconverged at fast_hot (benches/noise.sp, ac.sp).
XRL   IBIAS VBN VSS rppd w=2u l=1u

* 2 pF on the pin, with the diode's ~40 kohm a ~80 ns node. The "timestep too small at
* node ibias" once blamed on this pin came from NaN spread from elsewhere: ibias is only
* the first node that ngspice checks (the trigger's Y, below).
XCIB  IBIAS VSS cap_cmim w=36u l=36u

* Off PMOS (gate and source at VDD) whose drain junction clamps IBIAS to ~VDD + 0.6 V while
* the loop below is still dead early in the supply ramp; an ideal bench source would
* otherwise lift the pin to several volts. Its leakage in operation is pA against 1 uA.
XMCL  IBIAS VDD VDD VDD sg13_hv_pmos w=1u l=1u

* the pin's wire (~100 um of Metal2 from the pad)
XCw0  IBIAS VSS cparasitic c=100f

* ---------------------------------------------------------------------------------------
* VBNC: a 1/6 W/L diode at the unit current
* ---------------------------------------------------------------------------------------
* At 0.1 uA the units sit in moderate inversion, where a quarter W/L gives less than 0.2 V
* above VBN; 1/6 (l=60u) gives 0.235-0.278 V over the five corners (bias_dc.sp). One
* PMOS unit cell feeds it.
XMBP  nb1  VBP  VDD VDD sg13_hv_pmos w=2u l=10u
XMBPC VBNC VBPC nb1 VDD sg13_hv_pmos w=2u l=2u
XMDN  VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=60u

* ---------------------------------------------------------------------------------------
* VBP: one NMOS unit cell into a wide-swing cascode diode of the PMOS unit
* ---------------------------------------------------------------------------------------
XMN1  nn1 VBN  VSS VSS sg13_hv_nmos w=1u l=10u
XMN1C VBP VBNC nn1 VSS sg13_hv_nmos w=1u l=2u
XMPR  pr  VBP  VDD VDD sg13_hv_pmos w=2u l=10u
XMPRC VBP VBPC pr  VDD sg13_hv_pmos w=2u l=2u

* ---------------------------------------------------------------------------------------
* VBPC: a 1/5 W/L PMOS diode fed by one NMOS unit cell
* ---------------------------------------------------------------------------------------
XMN2  nn2  VBN  VSS VSS sg13_hv_nmos w=1u l=10u
XMN2C VBPC VBNC nn2 VSS sg13_hv_nmos w=1u l=2u
XMDP  VBPC VBPC VDD VDD sg13_hv_pmos w=2u l=50u

* ---------------------------------------------------------------------------------------
* start-up of the VBNC <-> VBP loop
* ---------------------------------------------------------------------------------------
* With zero charge VBNC = 0 and VBP = VDD, every cell is off and IBIAS lifts its own node.
* This device then pulls VBP down and VBNC up until the loop runs. In operation its gate
* sits 0.25 V below its source (VBN - VBNC), so it is off.
XMSU  VBP IBIAS VBNC VSS sg13_hv_nmos w=1u l=2u

* ---------------------------------------------------------------------------------------
* decoupling and wire loads of the lines that go to every block
* ---------------------------------------------------------------------------------------
XCN   VBN  VSS cap_cmim w=40u l=50u
XCNC  VBNC VSS cap_cmim w=40u l=50u
XCP   VBP  VDD cap_cmim w=40u l=50u
XCPC  VBPC VDD cap_cmim w=40u l=50u
XCw1  VBN  VSS cparasitic c=200f
XCw2  VBNC VSS cparasitic c=200f
XCw3  VBP  VSS cparasitic c=200f
XCw4  VBPC VSS cparasitic c=200f

* ---------------------------------------------------------------------------------------
* ITOP: 18 uA PMOS cascode mirror, 60:1 from a 0.3 uA reference
* ---------------------------------------------------------------------------------------
* The unit cell keeps ~0.28 V across its mirror device and needs ~0.4 V in all, more than
* the 0.30 V that the stack leaves. ITOP's mirror runs at 1/3 of the unit's current density
* (0.3 uA per w=8u l=4u), and its own cascode gate VBTC leaves only 0.13-0.15 V across it
* (bias_dc.sp, five corners), so the top node may rise to within 0.12-0.14 V of VDD before
* ITOP falls by 3 %. Reference and output devices are the same cells (1 : 60).
XMN3  nn3  VBN  VSS VSS sg13_hv_nmos w=1u l=10u m=3
XMN3C VBT  VBNC nn3 VSS sg13_hv_nmos w=1u l=2u  m=3
XMTR  tr  VBT  VDD VDD sg13_hv_pmos w=8u l=4u
XMTRC VBT VBTC tr  VDD sg13_hv_pmos w=8u l=2u
XMT   tm   VBT  VDD VDD sg13_hv_pmos w=8u l=4u  m=60
XMTC  ITOP VBTC tm  VDD sg13_hv_pmos w=8u l=2u  m=60

* VBTC is a PMOS diode of w=2u l=15u at one unit current (0.1 uA), ~0.14 V more Vsg than
* the ITOP cascode at its density, a difference that grows with temperature like the
* saturation voltage it has to cover.
XMN4  nn4  VBN  VSS VSS sg13_hv_nmos w=1u l=10u
XMN4C VBTC VBNC nn4 VSS sg13_hv_nmos w=1u l=2u
XMDT  VBTC VBTC VDD VDD sg13_hv_pmos w=2u l=15u
XCT   VBTC VDD cap_cmim w=20u l=20u
XCw5  ITOP VSS cparasitic c=50f

* ---------------------------------------------------------------------------------------
* VREF and VB: two rhigh ladders of ten equal segments each, VDD to VSS
* ---------------------------------------------------------------------------------------
* 10 x ~3.6 Mohm (w=0.5u l=1116u each; the model narrows w to 0.42u) carry 0.091 uA per
* ladder at tt and 0.147 uA at fast_hot (bcs, 70 C; bias_dc.sp). The block draws 0.79 uA
* at tt with one ladder, IBIAS and ITOP excluded, and the second adds 0.09 uA. Equal
* segments hold the ratios over the corners: VREF at 5/10 of VDD, VB at 3/10.
* Keep the two ladders apart. One ladder for both (the first cut) closed a positive loop
* around the gain stage: GO -> the buffer's Chp and Rhp -> VB -> two segments -> VREF ->
* 10 C0 -> the OTA's + input. With the gain loop broken its return ratio turned 270 deg the
* wrong way between 10 Hz and 1 kHz (benches/loop_gain.sp, tt), and it disappeared with
* VREF held by an ideal capacitor.
* VREF ladder
XRL1  VSS  nl1  VSS rhigh w=0.5u l=1116u
XRL2  nl1  nl2  VSS rhigh w=0.5u l=1116u
XRL3  nl2  nl3  VSS rhigh w=0.5u l=1116u
XRL4  nl3  nl4  VSS rhigh w=0.5u l=1116u
XRL5  nl4  VREF VSS rhigh w=0.5u l=1116u
XRL6  VREF nl6  VSS rhigh w=0.5u l=1116u
XRL7  nl6  nl7  VSS rhigh w=0.5u l=1116u
XRL8  nl7  nl8  VSS rhigh w=0.5u l=1116u
XRL9  nl8  nl9  VSS rhigh w=0.5u l=1116u
XRL10 nl9  VDD  VSS rhigh w=0.5u l=1116u

* VB ladder
XRB1  VSS  nb1l VSS rhigh w=0.5u l=1116u
XRB2  nb1l nb2l VSS rhigh w=0.5u l=1116u
XRB3  nb2l VB   VSS rhigh w=0.5u l=1116u
XRB4  VB   nb4l VSS rhigh w=0.5u l=1116u
XRB5  nb4l nb5l VSS rhigh w=0.5u l=1116u
XRB6  nb5l nb6l VSS rhigh w=0.5u l=1116u
XRB7  nb6l nb7l VSS rhigh w=0.5u l=1116u
XRB8  nb7l nb8l VSS rhigh w=0.5u l=1116u
XRB9  nb8l nb9l VSS rhigh w=0.5u l=1116u
XRB10 nb9l VDD  VSS rhigh w=0.5u l=1116u

* VREF feeds a gate, a pseudo-resistor and capacitor far plates: 10 pF holds it (corner
* ~1.8 kHz with the ladder's ~9 Mohm). VB sees ~7.6 Mohm (tt), in series with the
* buffer's Rhp.
XCR   VREF VSS cap_cmim w=80u l=83u
XCB   VB   VSS cap_cmim w=30u l=30u
XCw6  VREF VSS cparasitic c=100f
XCw7  VB   VSS cparasitic c=100f

* ---------------------------------------------------------------------------------------
* fast-settle: a current timer and a Schmitt trigger
* ---------------------------------------------------------------------------------------
* One PMOS of the unit's width and 50 times its length on VBP (the same as 50 units in
* series) gives ~IBIAS/500 (~1.9 nA) into CX (9.6 pF) from zero charge. The pulse lasts
* until X reaches the trigger's upper threshold, 15.2-15.6 ms over the five corners
* (bias_fs.sp); C and the threshold's share of VDD move in opposite directions at the
* slow and fast corners. At DC X sits at VDD and the timer carries no current (~2 nA
* while it runs).
XMTI  X VBP VDD VDD sg13_hv_pmos w=2u l=500u
XCX   X VSS cap_cmim w=80u l=80u
XCw8  X VSS cparasitic c=20f

* Schmitt trigger (inverting)
XMS1  sa X VDD VDD sg13_hv_pmos w=1u   l=4u
XMS2  Y  X sa  VDD sg13_hv_pmos w=1u   l=4u
XMS3  Y  X sb  VSS sg13_hv_nmos w=0.5u l=4u
XMS4  sb X sc  VSS sg13_hv_nmos w=0.5u l=4u

* Two NMOS units on VBN starve the pull-down side, so the trigger draws at most 0.2 uA
* while X ramps through the band (unstarved, the block drew 3.6-8.1 uA on average over the
* pulse in bias_fs.sp). X must then lift the PMOS side to the edge of conduction,
* ~0.9 VDD, before Y falls.
XMSL  sc VBN VSS VSS sg13_hv_nmos w=1u l=10u m=2
XMS5  sa Y VSS VDD sg13_hv_pmos w=1u   l=1u
XMS6  sb Y VDD VSS sg13_hv_nmos w=0.5u l=1u

* Y is high while the pulse runs: FSB = not Y, FS = not (not Y).
* The drivers are long (l = 10 um), so into 5 pF FS falls in 0.6-1.1 us and FSB, which
* follows Y's slow fall, rises in 3.1-3.9 us (bias_fs.sp, five corners), under the 10 us
* allowed. With 0.5 um drivers (~40 ns edges) the whole circuit's transient stalled at
* the release ("timestep too small") at some corners, and slower edges also inject less
* charge through the 18 gate switches. In the whole circuit FS carries ~0.5 pF and falls
* in 50-170 ns.
XMI1  Z   Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMI2  Z   Y VDD VDD sg13_hv_pmos w=1u   l=0.5u
XMF1  FS  Z VSS VSS sg13_hv_nmos w=1u   l=10u
XMF2  FS  Z VDD VDD sg13_hv_pmos w=2u   l=10u
XMB1  FSB Y VSS VSS sg13_hv_nmos w=1u   l=10u
XMB2  FSB Y VDD VDD sg13_hv_pmos w=2u   l=10u
XCw9  FS  VSS cparasitic c=200f
XCw10 FSB VSS cparasitic c=200f

* Wire loads on the trigger's own nodes (~20 um of Metal1 each). Without them the
* regeneration at the trip, through starved fF nodes, stalls the whole circuit's
* transient at the fast-settle release ("timestep too small" at tt in the power-up deck).
XCw11 sa VSS cparasitic c=10f
XCw12 sb VSS cparasitic c=10f
XCw13 Y  VSS cparasitic c=50f
XCw14 Z  VSS cparasitic c=10f

* 1 pF on Y, so the trip regenerates over 12-15 us instead of ~2 us. On wire and gate load
* alone (~0.1 pF, held by nA once the PMOS side is off) Newton diverged on the trip's first
* step at four of the five corners and stopped whole-circuit runs at the release.
XCY   Y VSS cap_cmim w=25u l=25u

.ends bias
