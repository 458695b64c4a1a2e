* meta.ctl: included as the last lines of every bench's .control. A fresh op
* (sources at their DC values, so a ramped supply reads its final value) and
* the corner it saw, appended to results.txt. scripts/check.tcl holds these
* lines against spec/corners.tcl and the kit's corner libraries.
op
let meta_temp = 27 + (v(meta_t) - 1)*1e3
echo "meta_temp $&meta_temp" >> results.txt
echo "meta_vdd $&v(vdd)" >> results.txt
echo "meta_mos $&v(meta_nmos) $&v(meta_pmos)" >> results.txt
echo "meta_res $&v(meta_rppd)" >> results.txt
echo "meta_cap $&v(meta_cap)" >> results.txt
