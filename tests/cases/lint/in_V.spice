* lint case: a forbidden element (V) inside the block subcircuit: lint must fail
.subckt blk a b
XM1 x a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
V1 x 0 1.65
.ends blk
