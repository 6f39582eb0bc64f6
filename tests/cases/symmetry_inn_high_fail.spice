* input_pair, C(inn,tail) 2.1% above C(inp,tail)
.subckt input_pair inp inn dp dn tail vdd vss
XA0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
XB0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
Cw0 dn dp 7.4f
Cw1 dn inn 4.5f
Cw2 dn inp 0.3f
Cw3 dn tail 100f
Cw4 dn vdd 10f
Cw5 dn vss 1f
Cw6 dp inn 0.3f
Cw7 dp inp 4.5f
Cw8 dp tail 100f
Cw9 dp vdd 10f
Cw10 dp vss 1f
Cw11 inn inp 12.8f
Cw12 inn tail 100f
Cw13 inn vdd 7.9f
Cw14 inn vss 0.07f
Cw15 inp tail 9.79e-14
Cw16 inp vdd 7.9f
Cw17 inp vss 0.07f
Cw18 tail vdd 13f
Cw19 vdd vss 177f
.ends input_pair
