* meta.inc: sensors that let a bench report the corner it actually ran at.
* Included by every bench after corner.inc (runbench copies it into the run
* folder). The sources read back parameters that only the loaded kit sections
* define (each MOS, RES and CAP corner sets them to different values); the
* resistor with tc1 = 1e-3/K turns the simulator's own temperature into a
* voltage: v(meta_t) = 1 + 1e-3 (T - 27). No node here touches the circuit.
Vmeta_nmos meta_nmos 0 {sg13g2_hv_nmos_dphibo}
Vmeta_pmos meta_pmos 0 {sg13g2_hv_pmos_dphibo}
Vmeta_rppd meta_rppd 0 {rsh_rppd}
Vmeta_cap  meta_cap  0 {cap_carea*1e15}
Imeta_t 0 meta_t 1m
Rmeta_t meta_t 0 1k tc1=1e-3
