* lint case: a block with no kit device at all: lint must fail
.subckt blk a b
.ends blk
