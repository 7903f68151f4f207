* ---------------------------------------------------------------------------------------
* bias.spice  bias lines, ITOP, references and supply-detected fast-settle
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

* 2 pF on the pin, with the diode's ~40 kohm a ~80 ns node
XCIB  IBIAS VSS cap_cmim w=26u l=25u m=2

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
XCN   VBN  VSS cap_cmim w=25u l=20u m=4
XCNC  VBNC VSS cap_cmim w=25u l=20u m=4
XCP   VBP  VDD cap_cmim w=25u l=20u m=4
XCPC  VBPC VDD cap_cmim w=25u l=20u m=4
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
* VREF and VB: a unit current each into rppd to VSS
* ---------------------------------------------------------------------------------------
* The unit current is IBIAS/10 whatever the supply, so both levels are referred to VSS
* and move only with rppd (+-10 % over corners, +170 ppm/K). VREF's string of four equal
* units is tapped at three (LEVEL, ~1.08 V), the supply detector's reference.
* Keep VREF and VB apart: one ladder for both closed a positive loop around the gain
* stage through the buffer's high-pass (benches/loop_gain.sp, tt).
* The sources mirror a local diode (VBR), not VBP. VBP carries ~0.3 pF to VSS, which let
* 4 kHz supply ripple into the unit current (0.05 V/V on VREF, 0.12 V/V on VB).
* The 40 um PMOS put VBR ~1.05 V below VDD, which halves the gate-induced drain leakage
* of the diode's NMOS cascode at 3.6 V; it made VREF move 0.009 V/V at DC.
* The diode's sink is four in series of four unit devices in parallel: the unit current
* with a quarter of a unit's mismatch, which sets the detector's thresholds.
XMGN1 ngr1 VBN  VSS  VSS sg13_hv_nmos w=1u l=10u m=4
XMGN2 ngr2 VBN  ngr1 VSS sg13_hv_nmos w=1u l=10u m=4
XMGN3 ngr3 VBN  ngr2 VSS sg13_hv_nmos w=1u l=10u m=4
XMGN4 ngr  VBN  ngr3 VSS sg13_hv_nmos w=1u l=10u m=4
XMGNC VBR  VBNC ngr  VSS sg13_hv_nmos w=1u l=2u
XMGR  pgr  VBR  VDD VDD sg13_hv_pmos w=2u l=40u
XMGRC VBR  VBPC pgr VDD sg13_hv_pmos w=2u l=2u

XMRP  nrp  VBR  VDD VDD sg13_hv_pmos w=2u l=40u
XMRPC VREF VBPC nrp VDD sg13_hv_pmos w=2u l=2u
XRR1  VSS   LEVEL VSS rppd w=0.5u l=20868u
XRR2  LEVEL VREF  VSS rppd w=0.5u l=6956u

XMBB  nbb  VBR  VDD VDD sg13_hv_pmos w=2u l=40u
XMBBC VB   VBPC nbb VDD sg13_hv_pmos w=2u l=2u
XRB   VSS  VB   VSS rppd w=0.5u l=18284u

* VREF feeds a gate, a pseudo-resistor and capacitor far plates: 10 pF holds it (corner
* ~1.1 kHz with its 14.1 Mohm). VB sees 9.3 Mohm in series with the buffer's Rhp.
XCR   VREF VSS cap_cmim w=30u l=27.5u m=8
XCB   VB   VSS cap_cmim w=30u l=30u
XCw6  VREF VSS cparasitic c=100f
XCw7  VB   VSS cparasitic c=100f

* ---------------------------------------------------------------------------------------
* supply detector
* ---------------------------------------------------------------------------------------
* 19 equal rhigh units (w=0.5u l=1116u, ~3.6 Mohm each) from VDD to VSS, SENSE at 8.
* SENSE meets LEVEL at VDD = 19/8 LEVEL (~2.57 V at tt). Above it RESET falls and its
* PMOS shorts the top unit, so VDD must fall to 18/8 LEVEL (~2.44 V) before RESET
* returns. Both carry rppd's corner spread (-10.4 % to +10.8 %) and LEVEL's mismatch
* (~0.8 % rms); the upper one is centred to stay below 3.0 V at slow_hot with 3 sigma.
XRD1  VSS   SENSE VSS rhigh w=0.5u l=8928u
XRD2  SENSE TRIP  VSS rhigh w=0.5u l=2232u
XRD3  TRIP  dtop  VSS rhigh w=0.5u l=8928u
XRD4  dtop  VDD   VSS rhigh w=0.5u l=1116u
XMHY  dtop  RESET VDD VDD sg13_hv_pmos w=1u l=1u

* NMOS pair at ~1.08 V, mirror output on the LEVEL side: Z is high above the threshold.
* Until the bias loop runs (VDD below ~1.2 V) VBN sits at VDD and LEVEL at VSS, and the
* pair would read the missing reference as a high supply. XMDT1 keeps the tail off until
* LEVEL is above ~0.7 V, past SENSE at that supply; it is long because a 4u/1u device
* conducted from 0.4 V and let RESET fall for 0.4 ms at the hot corners.
XMDA  dma   SENSE dtail VSS sg13_hv_nmos w=10u l=4u
XMDB  Z     LEVEL dtail VSS sg13_hv_nmos w=10u l=4u
XMDL  dma   dma   VDD   VDD sg13_hv_pmos w=2u  l=10u
XMDM  Z     dma   VDD   VDD sg13_hv_pmos w=2u  l=10u
XMDT0 dtail VBN   dsw   VSS sg13_hv_nmos w=1u  l=20u
XMDT1 dsw   LEVEL VSS   VSS sg13_hv_nmos w=1u  l=20u

* ~50 nA into 1.9 pF: Z moves at most ~25 mV/us, so the regeneration through the
* divider takes ~0.1 ms
XCZ   Z     VSS cap_cmim w=25u l=25u m=2
XMRA  RESET Z   VSS VSS sg13_hv_nmos w=0.5u l=10u
XMRB  RESET Z   VDD VDD sg13_hv_pmos w=1u   l=10u

* ---------------------------------------------------------------------------------------
* fast-settle timer
* ---------------------------------------------------------------------------------------
* X is held at VSS while RESET is high and charges from the crossing on at ~1.9 nA (one
* PMOS of the unit's width and 50 times its length on VBP) into 12 units of 30 x 30 um
* (~16 pF). The pulse ends when X passes TRIP (10/18 VDD), ~15.6 ms at tt. TRIP follows
* VDD and CX follows the corners' capacitance, so the 3.0 V corners (wcs, +10 %) and the
* 3.6 V corners (bcs, -10 %) give about the same time.
XMTI  X   VBP   VDD VDD sg13_hv_pmos w=2u l=500u
XCX   X   VSS   cap_cmim w=30u l=30u m=12

* Four NMOS units discharge X on a dip (~0.4 uA, ~0.1 ms from VDD). A switch alone
* emptied 16 pF within one time step, and Newton did not follow.
XMXD  X   RESET xd  VSS sg13_hv_nmos w=1u l=1u
XMXS  xd  VBN   VSS VSS sg13_hv_nmos w=1u l=10u m=4

* PMOS pair at TRIP, mirror output on the TRIP side: Y is high once X has passed TRIP
XMTT  ttail VBP  VDD   VDD sg13_hv_pmos w=2u  l=20u
XMTA  tma   X    ttail VDD sg13_hv_pmos w=10u l=4u
XMTB  Y     TRIP ttail VDD sg13_hv_pmos w=10u l=4u
XMTL  tma   tma  VSS   VSS sg13_hv_nmos w=1u  l=10u
XMTM  Y     tma  VSS   VSS sg13_hv_nmos w=1u  l=10u
XCY   Y     VSS  cap_cmim w=25u l=25u m=2

* RUN is high while the pulse lasts. At its end one PMOS unit cell lifts X to VDD, which
* latches the end and leaves the pair with no current.
XMRC  RUN  Y   VSS VSS sg13_hv_nmos w=0.5u l=10u
XMRD  RUN  Y   VDD VDD sg13_hv_pmos w=1u   l=10u
XMND  DONE RUN VSS VSS sg13_hv_nmos w=0.5u l=10u
XMNE  DONE RUN VDD VDD sg13_hv_pmos w=1u   l=10u
XMLU  nlu  VBP VDD VDD sg13_hv_pmos w=2u   l=10u
XMLS  X    RUN nlu VDD sg13_hv_pmos w=2u   l=2u

* ---------------------------------------------------------------------------------------
* FS and FSB drivers through RC
* ---------------------------------------------------------------------------------------
* 3 Mohm of rhigh into 2.3 pF each, plus the lines' ~0.9 pF in the whole circuit: ~10 us
* time constant, ~20-30 us edges. Sharp edges (~40 ns) stalled the whole circuit's
* transient at the release, and slow ones inject less charge through the gate switches.
XMFA  fsd  DONE VSS VSS sg13_hv_nmos w=0.5u l=10u
XMFB  fsd  DONE VDD VDD sg13_hv_pmos w=1u   l=10u
XMFC  fsbd RUN  VSS VSS sg13_hv_nmos w=0.5u l=10u
XMFD  fsbd RUN  VDD VDD sg13_hv_pmos w=1u   l=10u
XRF   fsd  FS   VSS rhigh w=0.5u l=930u
XRFB  fsbd FSB  VSS rhigh w=0.5u l=930u
XCF   FS   VSS  cap_cmim w=30u l=25u m=2
XCFB  FSB  VSS  cap_cmim w=30u l=25u m=2
XCw9  FS   VSS  cparasitic c=200f
XCw10 FSB  VSS  cparasitic c=200f

* ---------------------------------------------------------------------------------------
* loads on the logic nodes
* ---------------------------------------------------------------------------------------
* 0.1 pF on each inverter output in the loops. On device and wire capacitance alone
* (~10-20 fF) Newton left on the flip of RESET or RUN, and bias_supply.sp stalled at
* some corners and time steps.
XCRS  RESET VSS cap_cmim w=8u l=8u
XCRN  RUN   VSS cap_cmim w=8u l=8u
XCDN  DONE  VSS cap_cmim w=8u l=8u

* wire on the other inner nodes (~20 um of Metal1 each)
XCw8  X     VSS cparasitic c=20f
XCw11 dtop  VSS cparasitic c=10f
XCw12 dma   VSS cparasitic c=10f
XCw13 dtail VSS cparasitic c=10f
XCw14 dsw   VSS cparasitic c=10f
XCw15 xd    VSS cparasitic c=10f
XCw16 ttail VSS cparasitic c=10f
XCw17 tma   VSS cparasitic c=10f
XCw18 nlu   VSS cparasitic c=10f
XCw19 fsd   VSS cparasitic c=10f
XCw20 fsbd  VSS cparasitic c=10f

* ---------------------------------------------------------------------------------------
* n-well junctions to the substrate
* ---------------------------------------------------------------------------------------
* The MOS model has no well junction. Every PMOS well is at VDD, so these only add supply
* current and capacitance. Each is the planned well: the devices' diffusion (w by
* l + 0.7 um) with the kit's 0.62 um enclosure of thick-gate P+ (NW.c1) and ~1 um between
* devices.
* Each is the kit's ddnwpsub, written as the kit's isolbox with its p-well pin on the
* well: its p-well diode then has no voltage, and the current and capacitance are those
* of ddnwpsub alone. signoff's list of kit devices holds isolbox, not ddnwpsub.
* bias-line and reference cells (XMCL .. XMBBC, 13 devices, ~780 um2)
XDW1  VDD VDD VSS isolbox w=15u  l=52u
* ITOP mirror, 122 devices of w=8u in two rows (~5,500 um2)
XDW2  VDD VDD VSS isolbox w=270u l=20.5u
* detector and timer devices but XMTI (~480 um2)
XDW3  VDD VDD VSS isolbox w=20u  l=24u
* XMTI, a 2 x 500 um device in a well of its own
XDW4  VDD VDD VSS isolbox w=3.3u l=502u

.ends bias
