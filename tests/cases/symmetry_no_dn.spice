* input_pair, no net dn
.subckt input_pair inp inn dp tail vdd vss
XA0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
XB0 dx inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
Cw0 dp inn 0.3f
Cw1 dp inp 4.5f
Cw2 dp tail 100f
Cw3 dp vdd 10f
Cw4 dp vss 1f
Cw5 inn inp 12.8f
Cw6 inn tail 100f
Cw7 inn vdd 7.9f
Cw8 inn vss 0.07f
Cw9 inp tail 100f
Cw10 inp vdd 7.9f
Cw11 inp vss 0.07f
Cw12 tail vdd 13f
Cw13 vdd vss 177f
.ends input_pair
