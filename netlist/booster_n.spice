* booster_n
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt booster_n inp inn outp outn ref vtail vfold vcas vload vdd vss
* tail
XT0 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT9 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT10 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT11 tail vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs and the reference of the common-mode loop
XIP0 yp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP1 yp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2 yp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP3 yp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP4 yp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN0 yn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN1 yn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2 yn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN3 yn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN4 yn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR9 vdd ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folds
XFP0 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP1 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP2 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP3 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP4 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP5 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP6 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP7 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP8 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP9 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP10 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP11 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP12 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP13 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP14 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP15 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP16 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP17 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP18 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP19 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP20 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP21 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP22 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP23 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP24 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP25 yp vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN0 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN1 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN2 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN3 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN4 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN5 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN6 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN7 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN8 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN9 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN10 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN11 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN12 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN13 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN14 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN15 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN16 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN17 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN18 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN19 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN20 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN21 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN22 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN23 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN24 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN25 yn vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascodes
XCP0 outp vcas yp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCP1 outp vcas yp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCP2 outp vcas yp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCP3 outp vcas yp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN0 outn vcas yn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN1 outn vcas yn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN2 outn vcas yn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN3 outn vcas yn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads
XLP0 outp vload vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN0 outn vload vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cc, top plate on the output
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=15.00 l=15.00
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=15.00 l=15.00
.ends booster_n
