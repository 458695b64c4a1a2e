* toy: a transient bench of the tstep gate's own cases (never simulated: the
* cases hand tstep.tcl its halved results with -rerun). Maximum step 1 ns.
.control
tran 1n 1u 0 1n
echo "fig_mv 0" > results.txt
.endc
.end
