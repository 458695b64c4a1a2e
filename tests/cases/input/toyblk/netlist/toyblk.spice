* toy block of the bad-input tests: a divider (a test fixture, never signed off)
.subckt toyblk in out vss
R1 in out 1k
R2 out vss 1k
.ends
