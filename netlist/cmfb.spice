* cmfb
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt cmfb outp outn vcm vcmfb ibias vdd vss
* followers and their sinks
XFP0 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFP1 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFP2 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFP3 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFP4 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSP0 fp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSP1 fp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSP2 fp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSP3 fp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSP4 fp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XFN0 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFN1 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFN2 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFN3 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFN4 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSN0 fn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSN1 fn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSN2 fn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSN3 fn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSN4 fn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XFR0 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFR1 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFR2 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFR3 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XFR4 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSR0 fr ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSR1 fr ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSR2 fr ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSR3 fr ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSR4 fr ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* sense pairs on the A and B loads
XP1A0 a fp t1 vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XP1B0 b fr t1 vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XT10 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT11 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT12 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT13 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT14 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT15 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT16 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT17 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT18 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT19 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT110 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT111 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT112 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT113 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT114 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT115 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT116 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT117 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT118 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT119 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT120 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT121 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT122 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT123 t1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XP2A0 a fn t2 vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XP2B0 b fr t2 vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=5.58 ps=5.58
XT20 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT21 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT22 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT23 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT24 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT25 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT26 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT27 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT28 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT29 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT210 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT211 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT212 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT213 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT214 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT215 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT216 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT217 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT218 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT219 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT220 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT221 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT222 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT223 t2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XLA0 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA1 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA2 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA4 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA5 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA6 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA7 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA8 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA9 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA10 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA11 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA12 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA13 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA14 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA15 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA16 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA17 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA18 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA19 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA20 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA21 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA22 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLA23 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB0 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB7 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB8 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB9 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB10 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB11 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB12 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB13 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB14 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB15 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB16 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB17 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB18 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB19 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB20 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB21 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB22 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XLB23 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
* A into the diode that drives the controlled sinks, B out of it
XMA0 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA1 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA2 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA3 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA4 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA5 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA6 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA7 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA8 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA9 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMA10 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XD0 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMB0 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB1 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB2 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB3 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB4 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB5 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB6 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB7 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB8 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB9 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMB10 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XDM0 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRM0 vcmfb m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* standing current from the bias master
XSF0 sd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSF1 sd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSF2 sd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSF3 sd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSD0 sd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSI0 vcmfb sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSI1 vcmfb sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSI2 vcmfb sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XSI3 vcmfb sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
.ends cmfb
