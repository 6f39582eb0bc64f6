* boost_ota
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt boost_ota vdd vss inp inn outp outn vcm ibias
Xbias ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss bias_gen
Xcmfb outp outn vcm vcmfb bc_sink vtail vsrc vdd vss cmfb
Xpair inp inn xn xp tail vdd vss input_pair
Xbooster_p xp xn gp gn refp bp_tail bp_fold bp_cas bp_load vdd vss booster_p
Xbooster_n zp zn hp hn refn bn_tail bn_fold bn_cas bn_load vdd vss booster_n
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
* output p branch
XSP0 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP4 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP5 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP6 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP0 xp vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP1 xp vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP2 xp vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP3 xp vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP4 xp vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP0 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP1 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP2 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP3 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP4 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP5 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP0 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP1 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP2 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP3 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP4 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP5 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP6 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP7 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP8 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP9 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP10 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP11 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP12 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP13 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP14 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP15 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP16 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP17 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP18 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP19 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP20 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP21 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP22 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP23 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP24 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP25 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP26 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP27 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP28 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP29 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP30 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP31 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP32 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP33 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP34 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP35 outp hp zp vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP0 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP1 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP2 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP3 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP4 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP5 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP6 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP7 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP8 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP9 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP10 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP11 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP12 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP13 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP14 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP15 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP16 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP17 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP18 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP19 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUP20 zp vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output n branch
XSN0 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN4 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN5 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN6 xn vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN0 xn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN1 xn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN2 xn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN3 xn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN4 xn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN0 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN1 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN2 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN3 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN4 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN5 outn gn xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN0 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN1 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN2 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN3 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN4 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN5 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN6 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN7 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN8 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN9 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN10 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN11 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN12 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN13 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN14 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN15 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN16 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN17 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN18 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN19 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN20 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN21 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN22 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN23 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN24 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN25 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN26 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN27 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN28 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN29 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN30 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN31 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN32 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN33 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN34 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN35 outn hn zn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN0 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN1 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN2 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN3 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN4 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN5 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN6 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN7 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN8 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN9 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN10 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN11 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN12 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN13 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN14 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN15 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN16 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN17 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN18 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN19 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUN20 zn vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends boost_ota
