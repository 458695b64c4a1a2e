* lint case: a clean block (kit devices, own subcircuit, .param): lint must pass
.subckt inner p q
XR1 p q 0 rppd w=1u l=10u b=0 m=1
.ends inner
.subckt blk a b
.param wn=1u
XM1 x a b b sg13_hv_nmos w={wn} l=1u ng=1 m=1
XM2 x a VDD VDD sg13_hv_pmos w=2u
+ l=0.5u ng=1 m=1
XC1 x b cap_cmim w=5u l=5u m=1
X2 x a inner
.ends blk
