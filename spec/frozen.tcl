# frozen.tcl: spec rows added after a block's milestone-one note, each with the
# limit it was first committed with and the issue that added it. A limit never
# changes: tests/brief.tcl fails when a row of the spec that is not in the note
# is missing here or differs from this limit, in either direction.
#   <cell>.<row>  limit  unit  issue
set frozen {
    obuf.gain_margin         6    dB  11
    obuf.gain_margin_10      10   dB  11
    obuf.peaking             1    dB  11
    obuf.overshoot           15   %   11
    obuf.ring_pex            1    mV  11
    obuf.gain_margin_pex     6    dB  11
    obuf.gain_margin_10_pex  10   dB  11
    obuf.peaking_pex         1    dB  11
    obuf.overshoot_pex       15   %   11
}
