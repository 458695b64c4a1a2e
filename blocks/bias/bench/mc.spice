* mc: the mirror ratios under local mismatch (the kit's *_mismatch sections:
* every device, every finger of the bank its own draw), fixed seed, 50 draws.
* Outputs held at VDD/2 as in op. Sigma of each ratio error in %: r11 = B/C
* (the 1:1 pair), r12 = D/(2 B) (the 1:2 output), NMOS and PMOS; the worst.
* (50 draws: a sample sigma spreads 1/sqrt(2 x 49) = 10 %.)
.include corner_mm.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VN1 n1 0 {vdd/2}
VN2 n2 0 {vdd/2}
VN3 n3 0 {vdd/2}
VP1 p1 0 {vdd/2}
VP2 p2 0 {vdd/2}
VP3 p3 0 {vdd/2}
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
setseed 17
let n = 50
* the loop and the statistics: mc.ctl (shared with mc200.spice)
.include mc.ctl
.include meta.ctl
.endc
.end
