* booster_p
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt booster_p inp inn outp outn ref vtail vfold vcas vload vdd vss
* tail
XT0 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT1 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT2 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT3 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT4 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT5 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT6 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT7 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT8 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT9 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT10 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT11 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT12 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT13 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT14 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT15 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT16 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT17 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT18 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT19 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT20 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT21 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT22 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT23 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT24 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT25 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT26 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT27 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT28 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT29 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT30 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT31 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT32 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT33 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT34 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT35 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT36 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT37 tail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inputs and the reference of the common-mode loop
XIP0 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP1 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP2 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP3 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP4 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP5 yp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN0 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN2 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN3 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN4 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN5 yn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR0 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR4 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR5 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR7 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR8 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR9 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR10 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR11 vss ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folds
XFP0 yp vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFP1 yp vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFP2 yp vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN0 yn vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN1 yn vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN2 yn vfold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes
XCP0 outp vcas yp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN0 outn vcas yn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads
XLP0 outp vload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP1 outp vload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN0 outn vload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN1 outn vload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Cc, top plate on the output
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=7.50 l=7.50
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=7.50 l=7.50
.ends booster_p
