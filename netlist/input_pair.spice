* input_pair
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt input_pair inp inn dp dn tail vdd vss
XA0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA5 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA6 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA7 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA8 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA9 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA10 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA11 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA12 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA13 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA14 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA15 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA16 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA17 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA18 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA19 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA20 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA21 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA22 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA23 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA24 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA25 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA26 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA27 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA28 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA29 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA30 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA31 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB3 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB4 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB5 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB8 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB9 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB10 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB11 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB12 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB13 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB14 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB15 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB16 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB17 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB19 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB20 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB21 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB22 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB23 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB24 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB25 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB26 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB27 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB28 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB29 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB30 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB31 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends input_pair
