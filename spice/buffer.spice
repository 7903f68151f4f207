* ---------------------------------------------------------------------------------------
* buffer.spice  output high-pass and source follower
* ---------------------------------------------------------------------------------------
.subckt buffer VDD VSS GO OUT VB VBN VBNC VBP VBPC

* high-pass
* Chp is 20 pF (15 units of 29.8 um, 20.05 pF); with Rhp, RC = 1.6 ms puts the lower band
* edge at ~100 Hz in both ranges. Its bottom plate (MINUS) is on GO, so the plate's
* parasitic loads the gain stage, not the follower's gate.
XChp  HPG GO cap_cmim w=29.8u l=29.8u m=15
XCbp  GO VSS cparasitic c=200f

* Rhp is 24.9 mm of rhigh, ~74 Mohm at its 0.46 um effective width. The length was set
* in buffer_ac.sp for ~100 Hz, because the strip's ~2.4 pF to substrate lowers the corner
* below 1/(2 pi R Chp). Eight 3.11 mm segments spread that capacitance as a meander does.
* rhigh's -2300 ppm/K and +-25 % move the corner to ~70 Hz at slow_cold and ~165 Hz at
* fast_hot.
XRhp1 HPG R1 VSS rhigh w=0.5u l=3110u
XRhp2 R1  R2 VSS rhigh w=0.5u l=3110u
XRhp3 R2  R3 VSS rhigh w=0.5u l=3110u
XRhp4 R3  R4 VSS rhigh w=0.5u l=3110u
XRhp5 R4  R5 VSS rhigh w=0.5u l=3110u
XRhp6 R5  R6 VSS rhigh w=0.5u l=3110u
XRhp7 R6  R7 VSS rhigh w=0.5u l=3110u
XRhp8 R7  VB VSS rhigh w=0.5u l=3110u
XCwg  HPG VSS cparasitic c=20f

* follower
* 20u/2u in weak inversion at 1 uA: gm ~30 uS puts the output pole with 5 pF near 1 MHz.
* The well at OUT removes the body effect; OUT sits at VB + Vsg, ~1.0 + 0.65 V at tt.
XMf   VSS HPG OUT OUT sg13_hv_pmos w=20u l=2u ng=2

* bias, ten PMOS unit sources (1 uA)
* OUT must stay below VDD - 0.45 V, the unit source's compliance
XMba  OD  VBP  VDD VDD sg13_hv_pmos w=2u l=10u m=10
XMbb  OUT VBPC OD  VDD sg13_hv_pmos w=2u l=2u  m=10
XCwo  OUT VSS cparasitic c=50f

* n-well junctions to the substrate
* The MOS model leaves them out. Each planned well holds its devices and a 0.5 um n+ tap,
* 1 um apart, with the kit's 0.62 um enclosure of thick-oxide p+ (NW.c1). Each is the
* kit's ddnwpsub, written as the kit's isolbox with its inner p-well joined to the n-well,
* because signoff's schematic reader takes isolbox and rejects ddnwpsub.
* follower, 2 fingers of 10 um
XDW1  OUT OUT VSS isolbox w=12.74u l=6.3u
* bias sources, ten cascode strips
XDW2  VDD VDD VSS isolbox w=31.74u l=14.3u
.ends buffer
