* lint case: an X instance of a subcircuit that is neither a kit device nor defined here: lint must fail
.subckt blk a b
XM1 x a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
XS1 x a idealswitch
.ends blk
