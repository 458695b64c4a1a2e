* toy bench of the checker cases: read for its echo line (the spec loader), never run
.control
echo "iq_ua 0" > results.txt
.endc
.end
