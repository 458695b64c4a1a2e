* lint case: the block calls its own subcircuit, which holds an E source: lint must fail
.subckt inner p q
E1 p 0 q 0 10
.ends inner
.subckt blk a b
XM1 x a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
X2 x a inner
.ends blk
