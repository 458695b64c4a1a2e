* toy extracted view (a stand-in: the checker reads only its CRC)
* toy netlist of the checker cases: the file their results say they were made from
.subckt toy in out vdd vss
.ends
