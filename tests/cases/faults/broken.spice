* broken.spice: an obuf netlist that ngspice cannot read (the subcircuit is
* never closed), for tests/fault_cases.tcl: a fault run whose benches fail must
* be an error of the fault test, never a catch.
.subckt obuf VDD VSS INP INN OUT
XMPO OUT A VDD VDD sg13_hv_pmos w=85u l=0.5u ng=10 m=1
