* toy bench b: the divider's output again (the second method of a)
.include dut.inc
V1 in 0 2
X1 in out 0 toyblk
.control
op
let y_v = v(out)
echo "y_v $&y_v" > results.txt
.endc
.end
