* other: the toy figure's second method, no transient
.control
ac dec 10 1 1meg
echo "fig_mv 0" > results.txt
.endc
.end
