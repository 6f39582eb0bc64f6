* main amplifier device classes
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt main_pair d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM15 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM17 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM18 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM19 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM20 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM21 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM22 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM23 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM24 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM25 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM26 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM27 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM28 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM29 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM30 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM31 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends main_pair
.subckt main_sink d g s b
XM0 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends main_sink
.subckt main_ncas d g s b
XM0 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends main_ncas
.subckt main_pcas d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM15 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM17 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM18 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM19 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM20 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM21 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM22 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM23 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM24 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM25 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM26 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM27 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM28 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM29 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM30 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM31 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM32 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM33 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM34 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM35 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends main_pcas
.subckt main_source d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM10 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM15 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM17 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM18 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM19 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM20 d g s b sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends main_source
