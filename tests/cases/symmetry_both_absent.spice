* input_pair, neither drain couples to vss
.subckt input_pair inp inn dp dn tail vdd vss
XA0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
XB0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
Cw0 dn dp 7.4f
Cw1 dn inn 4.5f
Cw2 dn inp 0.3f
Cw3 dn tail 100f
Cw4 dn vdd 10f
Cw5 dp inn 0.3f
Cw6 dp inp 4.5f
Cw7 dp tail 100f
Cw8 dp vdd 10f
Cw9 inn inp 12.8f
Cw10 inn tail 100f
Cw11 inn vdd 7.9f
Cw12 inn vss 0.07f
Cw13 inp tail 100f
Cw14 inp vdd 7.9f
Cw15 inp vss 0.07f
Cw16 tail vdd 13f
Cw17 vdd vss 177f
.ends input_pair
