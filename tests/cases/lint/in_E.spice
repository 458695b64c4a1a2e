* lint case: a forbidden element (E) inside the block subcircuit: lint must fail
.subckt blk a b
XM1 x a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
E1 x 0 b a 10
.ends blk
