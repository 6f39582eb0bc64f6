* guard_segment_n
* Written by netlist/make.tcl from design/input_pair.tcl and design/boost_ota.sizes; edit those, not this file.
.subckt guard_segment_n vdd
.ends guard_segment_n
