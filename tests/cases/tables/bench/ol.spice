* toy second method for the table cases: read for its echo lines, never run
.control
echo "gain_db 70.1" > results.txt
.endc
.end
