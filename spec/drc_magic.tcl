# The rules where the kit's Magic DRC deck (the second DRC engine, run by
# scripts/mag_drc.tcl beside the kit's KLayout deck) is stricter than the
# written rule on our shapes. One entry a rule, each with the written rule's
# place in the kit's layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf,
# Rev. 0.4, printed page), the Magic deck's line and why Magic's boxes there
# are not violations. Magic's boxes of a listed rule are counted apart
# (magdrc.txt "stricter" lines) and do not count as errors; every other rule
# counts, and both engines must report 0 (xcheck pair drc). The KLayout deck
# checks every listed rule itself: it is the sign-off.
#   {rule "written rule: where" "Magic deck: where" "why not a violation"}
set magic_stricter {
    {MIM.e
     "page 63, section 6.11, MIM.e: minimum TopMetal1 space to MIM 0.60 um"
     "libs.tech/magic/ihp-sg13g2-drc.tech:885-886 (cifmaxwidth metal6_spacing_to_mimcap), built in ihp-sg13g2-cifout.tech:1162-1168"
     "the boxes sit where a capacitor's own top-plate TopMetal1 tab crosses the MIM edge: the tab is the plate's net and overlaps the MIM, so there is no space to measure; Magic means to leave metal joined to the cap out (metal6_connects_mimcap, bloat-all through mimcc) but on a tab drawn across the edge it does not; the KLayout deck's MIM.e (rule_decks/sg13g2_maximal.drc:2823-2825, TopMetal1.ext_separation(MIM, 0.6)) measures only TopMetal1 apart from the MIM and reports none, while an unrelated TopMetal1 shape 0.5 um from a MIM is flagged by both engines (checked on a test cell, issue 14)"}
}
