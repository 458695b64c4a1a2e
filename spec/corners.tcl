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
# Interconnect (ext: the kit's Magic extraction style of the post-layout views,
# scripts/mag_pex.tcl; nom is the nominal style):
#   ss with hrhc (high wire and via R, high wire C): the slow corner gets the
#      slow wiring, as it gets high rppd R and high MIM C;
#   ff with lrlc: the fast corner, the fast wiring (the gain margin at ff cold
#      is 0.12 dB better on lrlc than on hrhc: obuf's README says so beside it);
#   sf and fs at 125 C with hrhc: they hold the worst swing, which grows with
#      the wiring's R (8..10 mV on obuf's R+C view), and hot metal is more
#      resistive while the kit's extraction has no temperature term;
#   sf and fs at -40 C with nom: N/P-balance corners, and the wiring does not
#      skew N against P (as their typical rppd and MIM).
# hrlc and lrhc are not used: on obuf their C views equal hrhc's and lrlc's.
set corners {
    tt          {mos mos_tt res res_typ cap cap_typ temp 27  vdd 3.3 ext nom}
}
# (built in a lambda: sourced by scripts, this file leaves only `corners` behind)
set corners [apply {{corners} {
    foreach {mos res cap} {ss res_wcs cap_wcs ff res_bcs cap_bcs sf res_typ cap_typ fs res_typ cap_typ} {
        foreach {tn t} {m40 -40 125 125} {
            foreach {vn v} {3v0 3.0 3v6 3.6} {
                set ext [dict get {ss hrhc ff lrlc sf hrhc fs hrhc} $mos]
                if {$mos in {sf fs} && $tn eq "m40"} { set ext nom }
                dict set corners ${mos}_${tn}_${vn} [list mos mos_$mos res $res cap $cap temp $t vdd $v ext $ext]
            }
        }
    }
    return $corners
}} $corners]
