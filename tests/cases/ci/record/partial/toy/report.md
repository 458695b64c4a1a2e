## toy: spec table (a stand-in report for the record cases)

Coverage: views {sch c}, corners {tt ss_125_3v0 ff_m40_3v6}, partial.
