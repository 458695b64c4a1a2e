* CDL case
.SUBCKT toy VDD VSS OUT IN
MN1 OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
MP1 OUT IN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
R1 OUT VSS VSS rppd w=1u l=10u b=0 m=1
.ENDS toy
