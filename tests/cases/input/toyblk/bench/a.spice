* toy bench a: the divider's output
.include dut.inc
V1 in 0 2
X1 in out 0 toyblk
.control
op
let x_v = v(out)
echo "x_v $&x_v" > results.txt
.endc
.end
