* toy bench for the table cases: read for its echo lines, never run
.control
echo "gain_db 70" > results.txt
echo "gbw_mhz 6" >> results.txt
.endc
.end
