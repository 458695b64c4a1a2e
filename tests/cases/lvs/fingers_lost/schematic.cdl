* CDL case: devices drawn finger by finger (bias's mirror bank) and a resistor
* in series pieces; the deck combines parallel fingers (same nets, same L) and
* series pieces through an inner node, and so does lvs_report's count
.SUBCKT toy VDD VSS IN OUT
MN1A OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
MN1B VSS IN OUT VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
MP1 OUT IN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
R1A OUT r1 VSS rppd w=1u l=5u b=0 m=1
R1B r1 VSS VSS rppd w=1u l=5u b=0 m=1
.ENDS toy
