* buffer: the output high-pass and class-A source follower of eng_afe.
* Chp (cap_cmim) from GO to the follower's gate HPG, Rhp (rhigh) from HPG to VB: RC = 1.6 ms,
* a first-order high-pass at ~100 Hz that sets the lower band edge in both ranges (F1: the
* first plan had 1.6 us). A PMOS source follower, its well tied to its source (OUT) so that
* it has no body effect, biased by 1 uA of PMOS unit sources, drives the bench's 5 pF.
* Ports (doc/blocks.md): VDD VSS GO OUT VB and the bias lines of the unit current cells.
* OUT sits at VB + Vsg ~ 1.0 + 0.65 V at tt. Current at tt: 1.0 uA (budget 1.0).

.subckt buffer VDD VSS GO OUT VB VBN VBNC VBP VBPC

* ---- Chp = 20 pF: 115.5 um square of cap_cmim (1.5 fF/um2). The bottom plate (MINUS) is
* driven by GO, so its parasitic to substrate loads the gain stage, not the gate.
XChp HPG GO cap_cmim w=115.5u l=115.5u
XCbp GO VSS cparasitic c=200f

* ---- Rhp: rhigh (1360 ohm/sq), w = 0.5 um, 24.9 mm in all (~54k squares of its 0.46 um
* effective width, ~74 Mohm), as eight segments of 3.11 mm in series so that its ~2.4 pF
* of distributed capacitance to the substrate is spread along the strip, as a meander's
* is. The length was set for the ~100 Hz corner in simulation (benches/blocks/buffer_ac.sp):
* the strip's own capacitance lowers the corner below 1/(2 pi R Chp). rhigh's
* -2300 ppm/K and +-25% move the corner to ~70 Hz at slow_cold and ~165 Hz at fast_hot.
XRhp1 HPG R1 VSS rhigh w=0.5u l=3110u
XRhp2 R1 R2 VSS rhigh w=0.5u l=3110u
XRhp3 R2 R3 VSS rhigh w=0.5u l=3110u
XRhp4 R3 R4 VSS rhigh w=0.5u l=3110u
XRhp5 R4 R5 VSS rhigh w=0.5u l=3110u
XRhp6 R5 R6 VSS rhigh w=0.5u l=3110u
XRhp7 R6 R7 VSS rhigh w=0.5u l=3110u
XRhp8 R7 VB VSS rhigh w=0.5u l=3110u
XCwg HPG VSS cparasitic c=20f

* ---- follower: PMOS 20u/2u at 1 uA, in weak inversion (gm ~30 uS, so the output pole
* with 5 pF is near 1 MHz); well at OUT. Its drain goes to VSS.
XMf VSS HPG OUT OUT sg13_hv_pmos w=20u l=2u ng=2
* ---- bias: ten PMOS unit sources (1 uA) into OUT; OUT stays below VDD - 0.45 V.
XMba OD VBP VDD VDD sg13_hv_pmos w=2u l=10u m=10
XMbb OUT VBPC OD VDD sg13_hv_pmos w=2u l=2u m=10
XCwo OUT VSS cparasitic c=50f
.ends buffer
