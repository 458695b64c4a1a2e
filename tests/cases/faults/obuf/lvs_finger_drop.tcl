# Planted fault lvs_finger_drop of obuf (sourced by scripts/mag_fault.tcl in a copy
# of its layout): one finger of the output PMOS XMPO dropped. The two-finger unit
# PO_XMPO_0_3 (source, drain, source) is replaced by a one-finger unit of the kit
# generator at the same place: its columns fall on the first two of the old unit
# (source on the VDD strap, drain on the OUT strap) and its gate under the old
# gate via, so XMPO stays connected with 76.5 um instead of 85 um (9 fingers of 10). KLayout LVS
# must report a device parameter (W) mismatch with equal device counts. The new
# unit keeps every generator setting of the old one but nf (the output devices
# have their gate contacts on one row only: topc/botc).
select cell PO_XMPO_0_3
lassign [box values] x1 y1 x2 y2
set params [cellname property [instance list celldef PO_XMPO_0_3] parameters]
delete
box $x1 $y1 $x1 $y1
set p [dict create {*}$params]
set keep {}
foreach k {w l guard conn_gates viagate viasrc viadrn doports topc botc} { lappend keep $k [dict get $p $k] }
magic::gencell sg13g2::sg13_hv_pmos PO_XMPO_0_3 {*}$keep nf 1
set fault_expect {parameter}
