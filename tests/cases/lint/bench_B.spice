* lint case: the same element (B) in a bench, outside the block: lint must pass
.subckt blk a b
XM1 x a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends blk
B1 x 0 V=V(a)*2
X1 a b blk
