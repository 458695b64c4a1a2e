* toy netlist of the checker cases: the file their results say they were made from
.subckt toy in out vdd vss
.ends
