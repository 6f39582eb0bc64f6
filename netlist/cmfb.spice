* cmfb
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt cmfb outp outn vcm vcmfb bc_sink vtail vsrc vdd vss
* followers and their sinks
XFP0 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP1 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP2 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP3 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFP4 vdd outp fp vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP0 fp bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1 fp bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 fp bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3 fp bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP4 fp bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN0 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN1 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN2 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN3 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFN4 vdd outn fn vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN0 fn bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1 fn bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 fn bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 fn bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN4 fn bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFR0 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFR1 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFR2 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFR3 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFR4 vdd vcm fr vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSR0 fr bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR1 fr bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR2 fr bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR3 fr bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR4 fr bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense pairs on the A and B loads, each degenerated between its sources
XP1A0 a fp t1a vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1B0 b fr t1b vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT1A0 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A1 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A2 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A3 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A4 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A5 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A6 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A7 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A8 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A9 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A10 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1A11 t1a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B0 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B1 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B2 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B3 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B4 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B5 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B6 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B7 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B8 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B9 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B10 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1B11 t1b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG10_S0 t1a vdd g10_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG10_S1 g10_0 vdd g10_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG10_S2 g10_1 vdd g10_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG10_S3 g10_2 vdd t1b vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A0 a fn t2a vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2B0 b fr t2b vss sky130_fd_pr__nfet_03v3_nvt w=5.0 l=0.905 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT2A0 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A1 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A2 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A3 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A4 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A5 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A6 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A7 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A8 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A9 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A10 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2A11 t2a bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B0 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B1 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B2 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B3 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B4 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B5 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B6 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B7 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B8 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B9 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B10 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2B11 t2b bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG20_S0 t2a vdd g20_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG20_S1 g20_0 vdd g20_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG20_S2 g20_1 vdd g20_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG20_S3 g20_2 vdd t2b vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA0 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA1 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA2 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA4 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA5 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA6 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA7 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA8 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA9 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA10 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA11 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA12 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA13 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA14 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA15 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA16 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA17 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA18 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA19 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA20 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA21 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA22 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLA23 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB0 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB7 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB8 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB9 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB10 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB11 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB12 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB13 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB14 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB15 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB16 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB17 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB18 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB19 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB20 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB21 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB22 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB23 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* A into the diode that drives the controlled sinks, B out of it
XMA0 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA1 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA2 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA4 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA5 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA6 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA7 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA8 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA9 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA10 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA11 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA12 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA13 vcmfb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD0 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB4 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB5 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB6 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB7 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB8 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB9 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB10 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB11 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB12 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB13 m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDM0 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDM1 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM0 vcmfb m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM1 vcmfb m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* standing current from copies of the main tail and a source
XST0_S0 vcmfb vtail st0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST0_S1 st0_0 vtail st0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST0_S2 st0_1 vtail st0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST0_S3 st0_2 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S0 vcmfb vtail st1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S1 st1_0 vtail st1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S2 st1_1 vtail st1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S3 st1_2 vtail st1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S4 st1_3 vtail st1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S5 st1_4 vtail st1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S6 st1_5 vtail st1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XST1_S7 st1_6 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS0_S0 vcmfb vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS1_S0 vcmfb vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS2_S0 vcmfb vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S0 vcmfb vsrc ss3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S1 ss3_0 vsrc ss3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S2 ss3_1 vsrc ss3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S3 ss3_2 vsrc ss3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S4 ss3_3 vsrc ss3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S5 ss3_4 vsrc ss3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S6 ss3_5 vsrc ss3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSS3_S7 ss3_6 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cmfb
