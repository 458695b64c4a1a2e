* toy: a two-device cell for the LVS damage script's cases
.subckt toy VDD VSS IN OUT
XMN1 OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMP1 OUT IN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends
