# Corners shared by every block: kit library sections, temperature, supply.
# PVT: tt at 27 C and 3.3 V, and each skewed MOS corner at both ends of the
# temperature range (-40 C, 125 C) and of the supply (3.0 V, 3.6 V: 3.3 V
# +-10 %). Names: <mos>_<t>_<v>, t = m40 | 125, v = 3v0 | 3v6.
# RES and CAP pairing:
#   ss with res_wcs, cap_wcs: high sheet resistance means less bias current
#      through the rppd references (constant-gm bias: gm ~ 1/R) and more Cc,
#      so the slowest amplifier;
#   ff with res_bcs, cap_bcs: the opposite, the fastest (least phase margin);
#   sf and fs with res_typ, cap_typ: these corners are there for the N/P
#      balance (class-AB quiescent current, the hand-over between the input
#      pairs, swing of one rail against the other); typical R and C keep that
#      skew what the corner shows, and the speed extremes stay with ss and ff.
set corners {
    tt          {mos mos_tt res res_typ cap cap_typ temp 27  vdd 3.3}
}
# (built in a lambda: sourced by scripts, this file leaves only `corners` behind)
set corners [apply {{corners} {
    foreach {mos res cap} {ss res_wcs cap_wcs ff res_bcs cap_bcs sf res_typ cap_typ fs res_typ cap_typ} {
        foreach {tn t} {m40 -40 125 125} {
            foreach {vn v} {3v0 3.0 3v6 3.6} {
                dict set corners ${mos}_${tn}_${vn} [list mos mos_$mos res $res cap $cap temp $t vdd $v]
            }
        }
    }
    return $corners
}} $corners]
