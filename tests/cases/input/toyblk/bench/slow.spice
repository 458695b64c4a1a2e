* toy bench slow: a long transient, so that a second run can start while it runs
.include dut.inc
V1 in 0 sin(1 1 1meg)
X1 in out 0 toyblk
C1 out 0 1p
.control
tran 1n 1m 0 1n
let s_v = vecmax(v(out))
echo "s_v $&s_v" > results.txt
.endc
.end
