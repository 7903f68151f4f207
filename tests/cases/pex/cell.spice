* .subckt amp: a small cell with the schematic's port order
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=1u
XM2 OUT OUT VDD VDD sg13_hv_pmos w=2u l=1u
XC1 IN OUT cap_cmim w=30u l=30u
.ends amp
