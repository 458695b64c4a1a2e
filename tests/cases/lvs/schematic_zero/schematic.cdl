* CDL case
.SUBCKT toy VDD VSS IN OUT
.ENDS toy
