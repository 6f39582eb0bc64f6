* guard_segment_n
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt guard_segment_n vdd
.ends guard_segment_n
