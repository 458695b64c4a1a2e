# pattern.tcl: the mirror bank's finger order, as data, in one place.
# Read by the layout script (layout/bias.tcl), the layout check
# (scripts/layout_check.tcl, as the intended order), the gradient netlist
# (gradient.tcl, pre-layout positions) and hand.tcl.
#
# One row per array, left to right. Letters name the devices of the array:
#   A  the diode (input; its drain is the array's gate net)
#   B  1:1 output    C  1:1 output (B and C are the matched pair)
#   D  1:2 output    X  dummy (every terminal on the array's rail)
# Each device's fingers sit symmetrically about the row's centre (common
# centroid along the row: the centroid of A, B, C and D is the centre), the
# fingers of different devices alternate (fine interdigitation), and a dummy
# closes each end so that every active finger has a finger beside it.
set bank_pattern {X D B A C D D C A B D X}

# The arrays: netlist prefix (X<prefix><letter><n> in netlist/bias.spice; the
# layout names the finger instances <prefix><letter><n>, numbered from the left),
# device, finger size (um), rail (sources, dummies, ring), gate net, and the
# drain net of each device letter.
set bank_arrays {
    N {model sg13_hv_nmos w 2 l 4 rail VSS gate nd drains {A nd B IN1A C IN1B D IN2}}
    P {model sg13_hv_pmos w 4 l 4 rail VDD gate pd drains {A pd B IP1A C IP1B D IP2}}
}
