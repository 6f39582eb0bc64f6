* bias_gen
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt bias_gen ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss
* masters
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM7 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPM0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPM1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPF0 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* vtail
XVTAILD0_S0 vtail vtail vtaild0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD0_S1 vtaild0_0 vtail vtaild0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD0_S2 vtaild0_1 vtail vtaild0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD0_S3 vtaild0_2 vtail vtaild0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD0_S4 vtaild0_3 vtail vtaild0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD0_S5 vtaild0_4 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S0 vtail vtail vtaild1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S1 vtaild1_0 vtail vtaild1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S2 vtaild1_1 vtail vtaild1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S3 vtaild1_2 vtail vtaild1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S4 vtaild1_3 vtail vtaild1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S5 vtaild1_4 vtail vtaild1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S6 vtaild1_5 vtail vtaild1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1_S7 vtaild1_6 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S0 vtail vtail vtaild2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S1 vtaild2_0 vtail vtaild2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S2 vtaild2_1 vtail vtaild2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S3 vtaild2_2 vtail vtaild2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S4 vtaild2_3 vtail vtaild2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S5 vtaild2_4 vtail vtaild2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S6 vtaild2_5 vtail vtaild2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S7 vtaild2_6 vtail vtaild2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S8 vtaild2_7 vtail vtaild2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S9 vtaild2_8 vtail vtaild2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S10 vtaild2_9 vtail vtaild2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S11 vtaild2_10 vtail vtaild2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S12 vtaild2_11 vtail vtaild2_12 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S13 vtaild2_12 vtail vtaild2_13 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S14 vtaild2_13 vtail vtaild2_14 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2_S15 vtaild2_14 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILF0 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bc_sink
XBC_SINKD0_S0 bc_sink bc_sink bc_sinkd0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD0_S1 bc_sinkd0_0 bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S0 bc_sink bc_sink bc_sinkd1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S1 bc_sinkd1_0 bc_sink bc_sinkd1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S2 bc_sinkd1_1 bc_sink bc_sinkd1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S3 bc_sinkd1_2 bc_sink bc_sinkd1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S4 bc_sinkd1_3 bc_sink bc_sinkd1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S5 bc_sinkd1_4 bc_sink bc_sinkd1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S6 bc_sinkd1_5 bc_sink bc_sinkd1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S7 bc_sinkd1_6 bc_sink bc_sinkd1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S8 bc_sinkd1_7 bc_sink bc_sinkd1_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S9 bc_sinkd1_8 bc_sink bc_sinkd1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S10 bc_sinkd1_9 bc_sink bc_sinkd1_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD1_S11 bc_sinkd1_10 bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S0 bc_sink bc_sink bc_sinkd2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S1 bc_sinkd2_0 bc_sink bc_sinkd2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S2 bc_sinkd2_1 bc_sink bc_sinkd2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S3 bc_sinkd2_2 bc_sink bc_sinkd2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S4 bc_sinkd2_3 bc_sink bc_sinkd2_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S5 bc_sinkd2_4 bc_sink bc_sinkd2_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S6 bc_sinkd2_5 bc_sink bc_sinkd2_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S7 bc_sinkd2_6 bc_sink bc_sinkd2_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S8 bc_sinkd2_7 bc_sink bc_sinkd2_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S9 bc_sinkd2_8 bc_sink bc_sinkd2_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S10 bc_sinkd2_9 bc_sink bc_sinkd2_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S11 bc_sinkd2_10 bc_sink bc_sinkd2_11 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S12 bc_sinkd2_11 bc_sink bc_sinkd2_12 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S13 bc_sinkd2_12 bc_sink bc_sinkd2_13 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S14 bc_sinkd2_13 bc_sink bc_sinkd2_14 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKD2_S15 bc_sinkd2_14 bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBC_SINKF0 bc_sink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* refn
XREFNR0_S0 refn_gate refn_gate refn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW0 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW1 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW2 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW3 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW4 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW5 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNF0 refn_gate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFNS0 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNS1 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNS2 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* vsrc
XVSRCR0_S0 vsrc_node vsrc vsrcr0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S1 vsrcr0_0 vsrc vsrcr0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S2 vsrcr0_1 vsrc vsrcr0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S3 vsrcr0_2 vsrc vsrcr0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S4 vsrcr0_3 vsrc vsrcr0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S5 vsrcr0_4 vsrc vsrcr0_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S6 vsrcr0_5 vsrc vsrcr0_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR0_S7 vsrcr0_6 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S0 vsrc_node vsrc vsrcr1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S1 vsrcr1_0 vsrc vsrcr1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S2 vsrcr1_1 vsrc vsrcr1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S3 vsrcr1_2 vsrc vsrcr1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S4 vsrcr1_3 vsrc vsrcr1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S5 vsrcr1_4 vsrc vsrcr1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S6 vsrcr1_5 vsrc vsrcr1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1_S7 vsrcr1_6 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S0 vsrc_node vsrc vsrcr2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S1 vsrcr2_0 vsrc vsrcr2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S2 vsrcr2_1 vsrc vsrcr2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S3 vsrcr2_2 vsrc vsrcr2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S4 vsrcr2_3 vsrc vsrcr2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S5 vsrcr2_4 vsrc vsrcr2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S6 vsrcr2_5 vsrc vsrcr2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2_S7 vsrcr2_6 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC0_S0 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCF0 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* refp
XREFPR0_S0 refp_gate refp_gate refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW0 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW1 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW2 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW3 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW4 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW5 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW6 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW7 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW8 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW9 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW10 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPW11 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPF0 refp_gate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFPS0 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFPS1 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* vsink
XVSINKR0_S0 vsink_node vsink vsinkr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S1 vsinkr0_0 vsink vsinkr0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S2 vsinkr0_1 vsink vsinkr0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S3 vsinkr0_2 vsink vsinkr0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S4 vsinkr0_3 vsink vsinkr0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S5 vsinkr0_4 vsink vsinkr0_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S6 vsinkr0_5 vsink vsinkr0_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S7 vsinkr0_6 vsink vsinkr0_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S8 vsinkr0_7 vsink vsinkr0_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S9 vsinkr0_8 vsink vsinkr0_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S10 vsinkr0_9 vsink vsinkr0_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S11 vsinkr0_10 vsink vsinkr0_11 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S12 vsinkr0_11 vsink vsinkr0_12 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S13 vsinkr0_12 vsink vsinkr0_13 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S14 vsinkr0_13 vsink vsinkr0_14 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKR0_S15 vsinkr0_14 vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC0_S0 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKF0_S0 vsink vsrc vsinkf0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF0_S1 vsinkf0_0 vsrc vsinkf0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF0_S2 vsinkf0_1 vsrc vsinkf0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF0_S3 vsinkf0_2 vsrc vsinkf0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF0_S4 vsinkf0_3 vsrc vsinkf0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF0_S5 vsinkf0_4 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S0 vsink vsrc vsinkf1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S1 vsinkf1_0 vsrc vsinkf1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S2 vsinkf1_1 vsrc vsinkf1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S3 vsinkf1_2 vsrc vsinkf1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S4 vsinkf1_3 vsrc vsinkf1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S5 vsinkf1_4 vsrc vsinkf1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S6 vsinkf1_5 vsrc vsinkf1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S7 vsinkf1_6 vsrc vsinkf1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S8 vsinkf1_7 vsrc vsinkf1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S9 vsinkf1_8 vsrc vsinkf1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S10 vsinkf1_9 vsrc vsinkf1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1_S11 vsinkf1_10 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bp_tail
XBP_TAILD0_S0 bp_tail bp_tail bp_taild0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD0_S1 bp_taild0_0 bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S0 bp_tail bp_tail bp_taild1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S1 bp_taild1_0 bp_tail bp_taild1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S2 bp_taild1_1 bp_tail bp_taild1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S3 bp_taild1_2 bp_tail bp_taild1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S4 bp_taild1_3 bp_tail bp_taild1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S5 bp_taild1_4 bp_tail bp_taild1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S6 bp_taild1_5 bp_tail bp_taild1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1_S7 bp_taild1_6 bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S0 bp_tail bp_tail bp_taild2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S1 bp_taild2_0 bp_tail bp_taild2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S2 bp_taild2_1 bp_tail bp_taild2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S3 bp_taild2_2 bp_tail bp_taild2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S4 bp_taild2_3 bp_tail bp_taild2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S5 bp_taild2_4 bp_tail bp_taild2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S6 bp_taild2_5 bp_tail bp_taild2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2_S7 bp_taild2_6 bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILF0 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_load
XBP_LOADD0_S0 bp_load bp_load bp_loadd0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD0_S1 bp_loadd0_0 bp_load bp_loadd0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD0_S2 bp_loadd0_1 bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S0 bp_load bp_load bp_loadd1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S1 bp_loadd1_0 bp_load bp_loadd1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S2 bp_loadd1_1 bp_load bp_loadd1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S3 bp_loadd1_2 bp_load bp_loadd1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S4 bp_loadd1_3 bp_load bp_loadd1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S5 bp_loadd1_4 bp_load bp_loadd1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S6 bp_loadd1_5 bp_load bp_loadd1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S7 bp_loadd1_6 bp_load bp_loadd1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S8 bp_loadd1_7 bp_load bp_loadd1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S9 bp_loadd1_8 bp_load bp_loadd1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S10 bp_loadd1_9 bp_load bp_loadd1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1_S11 bp_loadd1_10 bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADF0 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_cas
XBP_CASR0_S0 bp_cas bp_cas bp_casr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASR0_S1 bp_casr0_0 bp_cas bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW0 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW1 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW2 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW3 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW4 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW5 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW6 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW7 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW8 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW9 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW10 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW11 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW12 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW13 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW14 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW15 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW16 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW17 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW18 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW19 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW20 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW21 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW22 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASW23 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASF0 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_CASF1 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_CASF2 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_CASF3 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_CASF4 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_CASS0 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASS1 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASS2 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASS3 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASS4 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_fold
XBP_FOLDR0_S0 bp_fold_node bp_fold bp_foldr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR0_S1 bp_foldr0_0 bp_fold bp_foldr0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR0_S2 bp_foldr0_1 bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S0 bp_fold_node bp_fold bp_foldr1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S1 bp_foldr1_0 bp_fold bp_foldr1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S2 bp_foldr1_1 bp_fold bp_foldr1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S3 bp_foldr1_2 bp_fold bp_foldr1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S4 bp_foldr1_3 bp_fold bp_foldr1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S5 bp_foldr1_4 bp_fold bp_foldr1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S6 bp_foldr1_5 bp_fold bp_foldr1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S7 bp_foldr1_6 bp_fold bp_foldr1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S8 bp_foldr1_7 bp_fold bp_foldr1_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S9 bp_foldr1_8 bp_fold bp_foldr1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S10 bp_foldr1_9 bp_fold bp_foldr1_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S11 bp_foldr1_10 bp_fold bp_foldr1_11 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S12 bp_foldr1_11 bp_fold bp_foldr1_12 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S13 bp_foldr1_12 bp_fold bp_foldr1_13 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S14 bp_foldr1_13 bp_fold bp_foldr1_14 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1_S15 bp_foldr1_14 bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC0_S0 bp_fold bp_cas bp_foldc0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC0_S1 bp_foldc0_0 bp_cas bp_foldc0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC0_S2 bp_foldc0_1 bp_cas bp_foldc0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC0_S3 bp_foldc0_2 bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC1_S0 bp_fold bp_cas bp_foldc1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC1_S1 bp_foldc1_0 bp_cas bp_foldc1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC1_S2 bp_foldc1_1 bp_cas bp_foldc1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC1_S3 bp_foldc1_2 bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S0 bp_fold bp_cas bp_foldc2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S1 bp_foldc2_0 bp_cas bp_foldc2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S2 bp_foldc2_1 bp_cas bp_foldc2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S3 bp_foldc2_2 bp_cas bp_foldc2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S4 bp_foldc2_3 bp_cas bp_foldc2_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S5 bp_foldc2_4 bp_cas bp_foldc2_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S6 bp_foldc2_5 bp_cas bp_foldc2_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2_S7 bp_foldc2_6 bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDF0 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF1 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF2 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF3 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF4 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_tail
XBN_TAILD0_S0 bn_tail bn_tail bn_taild0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD0_S1 bn_taild0_0 bn_tail bn_taild0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD0_S2 bn_taild0_1 bn_tail bn_taild0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD0_S3 bn_taild0_2 bn_tail bn_taild0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD0_S4 bn_taild0_3 bn_tail bn_taild0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD0_S5 bn_taild0_4 bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S0 bn_tail bn_tail bn_taild1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S1 bn_taild1_0 bn_tail bn_taild1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S2 bn_taild1_1 bn_tail bn_taild1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S3 bn_taild1_2 bn_tail bn_taild1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S4 bn_taild1_3 bn_tail bn_taild1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S5 bn_taild1_4 bn_tail bn_taild1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S6 bn_taild1_5 bn_tail bn_taild1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S7 bn_taild1_6 bn_tail bn_taild1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S8 bn_taild1_7 bn_tail bn_taild1_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S9 bn_taild1_8 bn_tail bn_taild1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S10 bn_taild1_9 bn_tail bn_taild1_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S11 bn_taild1_10 bn_tail bn_taild1_11 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S12 bn_taild1_11 bn_tail bn_taild1_12 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S13 bn_taild1_12 bn_tail bn_taild1_13 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S14 bn_taild1_13 bn_tail bn_taild1_14 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1_S15 bn_taild1_14 bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILF0 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF1 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF2 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_load
XBN_LOADD0_S0 bn_load bn_load bn_loadd0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S1 bn_loadd0_0 bn_load bn_loadd0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S2 bn_loadd0_1 bn_load bn_loadd0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S3 bn_loadd0_2 bn_load bn_loadd0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S4 bn_loadd0_3 bn_load bn_loadd0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S5 bn_loadd0_4 bn_load bn_loadd0_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S6 bn_loadd0_5 bn_load bn_loadd0_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S7 bn_loadd0_6 bn_load bn_loadd0_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S8 bn_loadd0_7 bn_load bn_loadd0_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S9 bn_loadd0_8 bn_load bn_loadd0_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S10 bn_loadd0_9 bn_load bn_loadd0_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD0_S11 bn_loadd0_10 bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADF0 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_cas
XBN_CASR0_S0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASR1_S0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW0 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW1 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW2 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW3 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW4 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW5 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW6 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW7 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW8 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW9 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW10 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW11 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASF0 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_CASF1 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_CASF2 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_CASS0 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS1 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS2 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS3 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS4 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS5 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS6 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS7 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_fold
XBN_FOLDR0_S0 bn_fold_node bn_fold bn_foldr0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR0_S1 bn_foldr0_0 bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR1_S0 bn_fold_node bn_fold bn_foldr1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR1_S1 bn_foldr1_0 bn_fold bn_foldr1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR1_S2 bn_foldr1_1 bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S0 bn_fold_node bn_fold bn_foldr2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S1 bn_foldr2_0 bn_fold bn_foldr2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S2 bn_foldr2_1 bn_fold bn_foldr2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S3 bn_foldr2_2 bn_fold bn_foldr2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S4 bn_foldr2_3 bn_fold bn_foldr2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S5 bn_foldr2_4 bn_fold bn_foldr2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S6 bn_foldr2_5 bn_fold bn_foldr2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S7 bn_foldr2_6 bn_fold bn_foldr2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S8 bn_foldr2_7 bn_fold bn_foldr2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S9 bn_foldr2_8 bn_fold bn_foldr2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S10 bn_foldr2_9 bn_fold bn_foldr2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2_S11 bn_foldr2_10 bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDC0_S0 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDF0 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends bias_gen
