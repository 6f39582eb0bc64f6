* guard_segment_p
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt guard_segment_p vss
.ends guard_segment_p
