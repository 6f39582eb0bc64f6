* input_pair
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt input_pair inp inn dp dn tail vdd vss
XA0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA3 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA5 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA6 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA7 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA8 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA9 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA10 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA11 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA12 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA13 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA14 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA15 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA16 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA17 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA18 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA19 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA20 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA21 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA22 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA23 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA24 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA25 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA26 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA27 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA28 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA29 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA30 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XA31 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB3 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB4 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB5 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB8 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB9 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB10 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB11 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB12 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB13 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB14 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB15 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB16 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB17 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB18 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB19 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB20 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB21 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB22 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB23 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB24 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB25 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB26 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB27 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB28 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB29 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB30 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
XB31 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=5.0 L=0.35
.ends input_pair
