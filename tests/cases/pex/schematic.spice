* toy: the hand-written netlist of a two-device cell (no parasitics)
.subckt toy A B VSS
XM1 B A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 A A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
