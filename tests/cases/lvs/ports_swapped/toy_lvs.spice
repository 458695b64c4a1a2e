* the layout's port order as Magic's extraction for Netgen writes it (toy case)
.subckt toy VDD VSS IN OUT
XN1 OUT IN VSS VSS sg13_hv_nmos
.ends
