* ---------------------------------------------------------------------------------------
* gain.spice  capacitive-feedback gain stage, two ranges
* ---------------------------------------------------------------------------------------

* FB joins GO in the top netlist only, so every element of the feedback path connects to
* FB. VBNC is not used (no NMOS cascode cell here).
.subckt gain VDD VSS SUMP SUMN RANGE GO FB VREF FS FSB VBN VBNC VBP VBPC

* ---------------------------------------------------------------------------------------
* input and feedback capacitors
* ---------------------------------------------------------------------------------------
* Unit C0 is a 50 fF cap_cmim, 5.72 um square, the same cell everywhere so that the
* ratios track.
* Every MIM has its top plate (PLUS) on the driven net and its bottom plate on the OTA
* input. The kit's cap_cmim puts a 55 mohm series resistor at PLUS, and that resistor on a
* node held only by femtoamperes (XN, XP) makes the DC matrix singular.
* Cin3, inverting side: 290 C0 from SUMP to XN (10 x 29 units)
XCN1  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN2  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN3  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN4  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN5  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN6  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN7  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN8  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN9  SUMP XN cap_cmim w=5.72u l=5.72u m=29
XCN10 SUMP XN cap_cmim w=5.72u l=5.72u m=29

* Cin3, non-inverting side: 290 C0 from SUMN to XP
XCP1  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP2  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP3  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP4  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP5  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP6  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP7  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP8  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP9  SUMN XP cap_cmim w=5.72u l=5.72u m=29
XCP10 SUMN XP cap_cmim w=5.72u l=5.72u m=29

* Cf = C0 on both sides, and the switched 9 C0 with its mirror to VREF. The switched
* capacitor's far plate G goes to FB in low range (gain 29) and to VREF in high range
* (gain 290). The mirror keeps C0 + 9 C0 to VREF on the non-inverting side in both
* ranges, so both inputs see the same capacitance.
XCFN  FB   XN cap_cmim w=5.72u l=5.72u
XCSN  G    XN cap_cmim w=5.72u l=5.72u m=9
XCFP  VREF XP cap_cmim w=5.72u l=5.72u
XCSP  VREF XP cap_cmim w=5.72u l=5.72u m=9

* ---------------------------------------------------------------------------------------
* pseudo-resistors, DC level only
* ---------------------------------------------------------------------------------------
* Two off PMOS (gate = source) with drains joined, across each Cf: 11 Tohm at 70 C (tt)
* and >= 5.3 Tohm at 70 C at every corner, so the corner on C0 stays below 0.6 Hz. The
* off channel limits the current to 19 fA at 0.8 V across (70 C), so GO's swing does not
* leak through (pseudo_r_gain.sp).
* l = 30 um, because 10 um fell to 1.8 Tohm at ff, 70 C.
* No n-well on XN, XP, RMN or RMP: a well's junction to the substrate (~0.75 pA at 70 C)
* would swamp the element's femtoamperes. Every well but XRN1's sits at VREF, which XN and
* XP follow within millivolts, so each p+ diffusion on those nodes is at zero bias and
* returns its current to VREF. XRN1's well stays at FB, since FB swings +-0.8 V around
* VREF and would forward-bias its diffusion into a VREF well.
XRN1  RMN FB   FB   FB   sg13_hv_pmos w=0.3u l=30u
XRN2  RMN XN   XN   VREF sg13_hv_pmos w=0.3u l=30u
XRP1  RMP VREF VREF VREF sg13_hv_pmos w=0.3u l=30u
XRP2  RMP XP   XP   VREF sg13_hv_pmos w=0.3u l=30u

* ---------------------------------------------------------------------------------------
* OTA, 2.47 uA static at tt (tail 2.0, output 0.5; gain_ac.sp)
* ---------------------------------------------------------------------------------------
* tail: 20 PMOS unit sources, 2.0 uA
XMT1  NT   VBP  VDD VDD sg13_hv_pmos w=2u l=10u m=20
XMT2  TAIL VBPC NT  VDD sg13_hv_pmos w=2u l=2u  m=20

* Input pair in weak inversion (gm/I ~24 /V), 600 um2 each for flicker, ~0.95 pF of gate
* load per input (noise gain 1.1). Wells at the tail remove the body effect.
XM1   D1 XN TAIL TAIL sg13_hv_pmos w=400u l=1.5u ng=40
XM2   D2 XP TAIL TAIL sg13_hv_pmos w=400u l=1.5u ng=40

* Mirror load long and strongly inverted (gm 5.4 uS, 22 % of the pair's, Vov ~0.38 V), so
* its thermal and flicker noise stay below a fifth of the total. It is still saturated at
* D2 = Vgs(M6), 0.44 V (fast_hot) to 0.62 V (slow_cold).
XM3   D1 D1 VSS VSS sg13_hv_nmos w=10u l=60u
XM4   D2 D1 VSS VSS sg13_hv_nmos w=10u l=60u

* Output stage: NMOS common source in weak inversion, gm 13.4 uS at 0.5 uA, so the second
* pole stays well above the low range's ~75 kHz crossover. Its load is 5 PMOS unit sources.
XM6   GO D2 VSS VSS sg13_hv_nmos w=20u l=1u
XMO1  NO VBP  VDD VDD sg13_hv_pmos w=2u l=10u m=5
XMO2  GO VBPC NO  VDD sg13_hv_pmos w=2u l=2u  m=5

* Miller compensation: Cc = 1.7 pF sets GBW ~2.3 MHz (beta*GBW ~7 kHz in high range), and
* Rz ~140 kohm (133-167 kohm at the corners run) puts the zero in the left half plane near
* p2. Rz is an NMOS in triode with its gate at VDD, because an rhigh here drew the kit's
* r3_cmc vmax warnings and the fast_cold release transient stopped on NaN node voltages.
XMZ   D2 VDD CZ VSS sg13_hv_nmos w=0.5u l=16u
XCC   CZ GO cap_cmim w=23.75u l=23.75u m=2

* ---------------------------------------------------------------------------------------
* reset and range switches (small transmission gates for low leakage and injection)
* ---------------------------------------------------------------------------------------
* While S is high, XN is tied to FB and XP to VREF: Cf and, in low range, the switched 9 C0
* are shorted, and the OTA is a unity-gain follower with GO at VREF + its offset. On
* release the offset stays stored on the input capacitors, so GO starts within a few mV
* of VREF. The follower, loaded by Cin3 through the switch, is stable (gain_loop.sp runs
* this mode too).
* XN and XP each see a single PMOS with its well at VREF, matched so that their leakage
* and release injection match. Any switch with its body at VSS or VDD would leak femto-
* amperes onto XP and run it away (22 fA from a VDD well at 70 C). XN's switch reaches FB
* through T, which is tied to VREF out of reset, so no junction on XN sees GO's swing.
XS1N  XN SB T    VREF sg13_hv_pmos w=0.5u l=0.5u
XS1P  XP SB VREF VREF sg13_hv_pmos w=0.5u l=0.5u
XS2N  T  S  FB   VSS  sg13_hv_nmos w=0.5u l=0.5u
XS2P  T  SB FB   VDD  sg13_hv_pmos w=0.5u l=0.5u
XS3N  T  SB VREF VSS  sg13_hv_nmos w=0.5u l=0.5u
XS3P  T  S  VREF VDD  sg13_hv_pmos w=0.5u l=0.5u

* range: G to FB in low range, G to VREF in high range (G never floats)
XSLN  G RB FB   VSS sg13_hv_nmos w=1u l=0.5u
XSLP  G RA FB   VDD sg13_hv_pmos w=2u l=0.5u
XSHN  G RA VREF VSS sg13_hv_nmos w=1u l=0.5u
XSHP  G RB VREF VDD sg13_hv_pmos w=2u l=0.5u

* ---------------------------------------------------------------------------------------
* reset logic, S = FS or FSD or P (static CMOS, no static current)
* ---------------------------------------------------------------------------------------
* FSD is FS delayed ~0.9 ms, so the gain stage releases after the stack and the summer.
* P is a ~1 ms pulse after each RANGE edge, so a range change restarts GO from VREF instead
* of multiplying its offset. VBN and VBP bias the delay cells' ~4 nA current limiters, and
* the logic draws current only during edges.
* RANGE inverters: RB = not RANGE, RA = RANGE buffered
XI1N  RB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI1P  RB RANGE VDD VDD sg13_hv_pmos w=1u   l=0.5u
XI2N  RA RB    VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI2P  RA RB    VDD VDD sg13_hv_pmos w=1u   l=0.5u

* delay of RA (~1 ms): starved inverter (limiters from VBP/VBN, a few nA) into CDR
XDRP1 DRA VBP VDD VDD sg13_hv_pmos w=0.3u l=50u
XDRP2 DRS RA  DRA VDD sg13_hv_pmos w=0.5u l=0.5u
XDRN2 DRS RA  DRB VSS sg13_hv_nmos w=0.5u l=0.5u
XDRN1 DRB VBN VSS VSS sg13_hv_nmos w=0.3u l=50u
XCDR  VSS DRS cap_cmim w=28.27u l=28.27u m=2

* slow node into a long-channel inverter (limits crowbar current), then two restoring
* inverters: RDN = not RA delayed, RD = RA delayed
XDR3N RDB DRS VSS VSS sg13_hv_nmos w=0.3u l=10u
XDR3P RDB DRS VDD VDD sg13_hv_pmos w=0.6u l=10u
XDR4N RDN RDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XDR4P RDN RDB VDD VDD sg13_hv_pmos w=1u   l=0.5u
XDR5N RD  RDN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XDR5P RD  RDN VDD VDD sg13_hv_pmos w=1u   l=0.5u

* P = RA xor RD as a transmission-gate multiplexer: P = RD while RA is low, RDN while RA
* is high. Every node stays driven at DC; a static-CMOS xor leaves stack nodes floating.
XXT1N P RB RD  VSS sg13_hv_nmos w=0.5u l=0.5u
XXT1P P RA RD  VDD sg13_hv_pmos w=1u   l=0.5u
XXT2N P RA RDN VSS sg13_hv_nmos w=0.5u l=0.5u
XXT2P P RB RDN VDD sg13_hv_pmos w=1u   l=0.5u

* delay of FS (~1 ms), the same cell; its restoring inverters are long (l = 10 um, edges
* of microseconds), as are the NOR's devices below: with 0.5 um devices the power-up
* stopped at this release on one of three shuffled orders of the extracted stack
* (slow_cold), after SB and S already had their RC
XDFP1 DFA VBP VDD VDD sg13_hv_pmos w=0.3u l=50u
XDFP2 DFS FS  DFA VDD sg13_hv_pmos w=0.5u l=0.5u
XDFN2 DFS FS  DFB VSS sg13_hv_nmos w=0.5u l=0.5u
XDFN1 DFB VBN VSS VSS sg13_hv_nmos w=0.3u l=50u
XCDF  VSS DFS cap_cmim w=28.27u l=28.27u m=2
XDF3N FDB DFS VSS VSS sg13_hv_nmos w=0.3u l=10u
XDF3P FDB DFS VDD VDD sg13_hv_pmos w=0.6u l=10u
XDF4N FDN FDB VSS VSS sg13_hv_nmos w=0.5u l=10u
XDF4P FDN FDB VDD VDD sg13_hv_pmos w=1u   l=10u
XDF5N FSD FDN VSS VSS sg13_hv_nmos w=0.5u l=10u
XDF5P FSD FDN VDD VDD sg13_hv_pmos w=1u   l=10u

* SBD = nor(FS, FSD, P), SD = not SBD
XNP1  NA  FS  VDD VDD sg13_hv_pmos w=2u   l=10u
XNP2  NB  FSD NA  VDD sg13_hv_pmos w=2u   l=10u
XNP3  SBD P   NB  VDD sg13_hv_pmos w=2u   l=10u
XNN1  SBD FS  VSS VSS sg13_hv_nmos w=0.5u l=10u
XNN2  SBD FSD VSS VSS sg13_hv_nmos w=0.5u l=10u
XNN3  SBD P   VSS VSS sg13_hv_nmos w=0.5u l=10u
* the inverter is long (l = 10 um), which limits its crowbar current
XSIN  SD  SBD VSS VSS sg13_hv_nmos w=0.5u l=10u
XSIP  SD  SBD VDD VDD sg13_hv_pmos w=1u   l=10u

* SB and S reach the reset switches through 3 Mohm of rhigh into 2.25 pF (tau ~7 us,
* 13-30 us edges, as bias's FS and FSB): with the logic's own edges on the switches' gates,
* the whole circuit's power-up stopped at the release ("timestep too small" at SB, 17.13 ms
* at fast_cold) on two of three shuffled orders of the extracted stack. The slow edges
* also lower the charge injected into XN and XP.
XRSB  SBD SB  VSS rhigh w=0.5u l=930u
XCSB  SB  VSS cap_cmim w=30u l=25u m=2
XRS   SD  S   VSS rhigh w=0.5u l=930u
XCS   S   VSS cap_cmim w=30u l=25u m=2

* ---------------------------------------------------------------------------------------
* estimated wire loads
* ---------------------------------------------------------------------------------------
XCW1  XN   VSS cparasitic c=20f
XCW2  XP   VSS cparasitic c=20f
XCW3  FB   VSS cparasitic c=30f
XCW4  GO   VSS cparasitic c=30f
XCW5  SUMP VSS cparasitic c=30f
XCW6  SUMN VSS cparasitic c=30f
XCW7  G    VSS cparasitic c=10f
XCW8  VREF VSS cparasitic c=30f

* A few fF of wire on each pseudo-resistor's middle node. On junction capacitance alone,
* held by femtoamperes, such a node stalls the whole chain's transient at the reset release.
XCW9  RMN VSS cparasitic c=5f
XCW10 RMP VSS cparasitic c=5f
XCW11 T   VSS cparasitic c=5f

* ---------------------------------------------------------------------------------------
* n-well junctions to the substrate
* ---------------------------------------------------------------------------------------
* The MOS model leaves them out. Each planned well holds its devices and a 0.5 um n+ tap
* side by side, 1 um apart, with the kit's 0.62 um enclosure of thick-oxide p+ (NW.c1).
* Each junction is the kit's ddnwpsub, written as the kit's isolbox with its inner p-well
* joined to the n-well, which leaves exactly ddnwpsub: signoff's schematic reader takes
* isolbox as a kit device and rejects ddnwpsub. Keep w and l above 2.1 um, where the
* isolbox's inner areas turn negative and Newton stalls.
* XRN2, XRP1, XRP2 (three 30.7 um strips), XS1N and XS1P
XDW1  VREF VREF VSS isolbox w=8.64u  l=31.92u
* XRN1
XDW2  FB   FB   VSS isolbox w=3.04u  l=31.92u
* input pair, 2 x 40 fingers of 10 um
XDW3  TAIL TAIL VSS isolbox w=23.74u l=76.74u
* tail and output sources (25 cascode strips), logic in two rows
XDW4  VDD  VDD  VSS isolbox w=76.98u l=14.3u
XDW5  VDD  VDD  VSS isolbox w=43.94u l=11.92u
XDW6  VDD  VDD  VSS isolbox w=4.34u  l=51.92u
.ends gain
