* toy bench for the table cases: read for its echo lines, never run
.control
op
echo "iq_ua 90" > results.txt
.endc
.end
