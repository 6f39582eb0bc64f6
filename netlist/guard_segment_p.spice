* guard_segment_p
* Written by netlist/make.tcl from design/input_pair.tcl and design/boost_ota.sizes; edit those, not this file.
.subckt guard_segment_p vss
.ends guard_segment_p
