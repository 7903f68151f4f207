* ---------------------------------------------------------------------------------------
* biasstub.spice  ideal stand-in for bias in the block benches
* ---------------------------------------------------------------------------------------
* Not part of the IP: ideal sources are allowed in a bench, never in a block.
.subckt biasstub VDD VSS VBN VBNC VBP VBPC ITOP VREF VB FS FSB

* unit-cell gate levels, 0.1 uA references into the unit devices of doc/blocks.md
* VBNC and VBPC sit 0.25 V beyond the mirror gates (a wide-swing cascode bias), so a unit
* source keeps about 0.25 V across its mirror device.
Iref VDD VBN 0.1u
XMN  VBN VBN VSS VSS sg13_hv_nmos w=1u l=10u
Ebnc VBNC VSS VALUE={V(VBN,VSS)+0.25}
Ipr  VBP VSS 0.1u
XMP  VBP VBP VDD VDD sg13_hv_pmos w=2u l=10u
Ebpc VBPC VSS VALUE={V(VBP,VSS)-0.25}

* ITOP: an ideal 18 uA into the stack's top node
Itop VDD ITOP 18u

* references, referred to VSS as the bias block makes them (its tt levels; 1.30-1.60 V and
* 0.85-1.05 V over the corners)
Eref VREF VSS VALUE={1.45}
Evb  VB   VSS VALUE={0.95}

* fast-settle off (FS low, FSB high)
Efs  FS  VSS VALUE={0}
Efsb FSB VSS VALUE={V(VDD,VSS)}
.ends biasstub
