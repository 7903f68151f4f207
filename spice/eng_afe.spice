* ---------------------------------------------------------------------------------------
* eng_afe.spice  top netlist of the ENG front end
* ---------------------------------------------------------------------------------------

* Every connection but the loop-break pairs (CMOi/SGi and GO/FB), which are ports, so
* that the stability benches can break one loop at a time without a zero-volt source in
* a block (benches/include/open.spice).
.subckt eng_afe_core VDD VSS INP INN OUT RANGE IBIAS CMO1 CMO2 CMO3 SG1 SG2 SG3 GO FB
* blocks, whose files signoff supplies with this netlist
Xbias   VDD VSS IBIAS ITOP VREF VB FS FSB VBN VBNC VBP VBPC bias
Xstk    VDD VSS INP INN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N ITOP FS FSB
+       CMO1 CMO2 CMO3 SG1 SG2 SG3 VBN VBNC VBP VBPC stack
Xsum    VDD VSS OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N SUMP SUMN FS FSB VBN VBNC VBP VBPC summer
Xgain   VDD VSS SUMP SUMN RANGE GO FB VREF FS FSB VBN VBNC VBP VBPC gain
Xbuf    VDD VSS GO OUT VB VBN VBNC VBP VBPC buffer

* estimated wire loads
* The bias lines and FS/FSB run to every block (~1 mm of Metal2 at ~0.1 fF/um); the
* signal nets are short between abutting blocks.
XCwvbn  VBN   VSS cparasitic c=100f
XCwvbnc VBNC  VSS cparasitic c=100f
XCwvbp  VBP   VSS cparasitic c=100f
XCwvbpc VBPC  VSS cparasitic c=100f
XCwfs   FS    VSS cparasitic c=150f
XCwfsb  FSB   VSS cparasitic c=150f
XCwitop ITOP  VSS cparasitic c=30f
XCwvref VREF  VSS cparasitic c=50f
XCwvb   VB    VSS cparasitic c=50f
XCwo1p  OUT1P VSS cparasitic c=20f
XCwo1n  OUT1N VSS cparasitic c=20f
XCwo2p  OUT2P VSS cparasitic c=20f
XCwo2n  OUT2N VSS cparasitic c=20f
XCwo3p  OUT3P VSS cparasitic c=20f
XCwo3n  OUT3N VSS cparasitic c=20f
XCwsp   SUMP  VSS cparasitic c=20f
XCwsn   SUMN  VSS cparasitic c=20f
XCwgo   GO    VSS cparasitic c=20f
XCwin   INP   VSS cparasitic c=100f
XCwinn  INN   VSS cparasitic c=100f
XCwout  OUT   VSS cparasitic c=50f
.ends eng_afe_core

* the product: every loop-break pair joined
.subckt eng_afe VDD VSS INP INN OUT RANGE IBIAS
Xcore VDD VSS INP INN OUT RANGE IBIAS CM1 CM2 CM3 CM1 CM2 CM3 GO GO eng_afe_core
.ends eng_afe
