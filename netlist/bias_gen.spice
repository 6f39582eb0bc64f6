* bias_gen
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt bias_gen ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss
* masters
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPM1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPF0_S0 pgate ibias pf0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF0_S1 pf0_0 ibias pf0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF0_S2 pf0_1 ibias pf0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF0_S3 pf0_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1_S0 pgate ibias pf1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1_S1 pf1_0 ibias pf1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1_S2 pf1_1 ibias pf1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1_S3 pf1_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2_S0 pgate ibias pf2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2_S1 pf2_0 ibias pf2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2_S2 pf2_1 ibias pf2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2_S3 pf2_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF3_S0 pgate ibias pf3_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF3_S1 pf3_0 ibias pf3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF3_S2 pf3_1 ibias pf3_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF3_S3 pf3_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtail
XVTAILD0_S0 vtail vtail vtaild0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVTAILD0_S1 vtaild0_0 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVTAILF0_S0 vtail ibias vtailf0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF0_S1 vtailf0_0 ibias vtailf0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF0_S2 vtailf0_1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF1_S0 vtail ibias vtailf1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF1_S1 vtailf1_0 ibias vtailf1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF1_S2 vtailf1_1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF2_S0 vtail ibias vtailf2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF2_S1 vtailf2_0 ibias vtailf2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF2_S2 vtailf2_1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF3_S0 vtail ibias vtailf3_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF3_S1 vtailf3_0 ibias vtailf3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF3_S2 vtailf3_1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF4_S0 vtail ibias vtailf4_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF4_S1 vtailf4_0 ibias vtailf4_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAILF4_S2 vtailf4_1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bc_sink
XBC_SINKD0_S0 bc_sink bc_sink bc_sinkd0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD0_S1 bc_sinkd0_0 bc_sink bc_sinkd0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD0_S2 bc_sinkd0_1 bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD1_S0 bc_sink bc_sink bc_sinkd1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD1_S1 bc_sinkd1_0 bc_sink bc_sinkd1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD1_S2 bc_sinkd1_1 bc_sink bc_sinkd1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKD1_S3 bc_sinkd1_2 bc_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC_SINKF0 bc_sink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* refn
XREFNR0_S0 refn_gate refn_gate refn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW0 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW1 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW2 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW3 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW4 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW5 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW6 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNW7 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNF0 refn_gate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFNS0 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNS1 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNS2 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFNS3 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vsrc
XVSRCR0_S0 vsrc_node vsrc vsrcr0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSRCR0_S1 vsrcr0_0 vsrc vsrcr0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSRCR0_S2 vsrcr0_1 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSRCC0_S0 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSRCF0_S0 vsrc ibias vsrcf0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSRCF0_S1 vsrcf0_0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSRCF1_S0 vsrc ibias vsrcf1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSRCF1_S1 vsrcf1_0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* refp
XREFPR0_S0 refp_gate refp_gate refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW0 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW1 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW2 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW3 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW4 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW5 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW6 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW7 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW8 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW9 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW10 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPW11 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPF0 refp_gate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFPS0 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFPS1 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vsink
XVSINKR0_S0 vsink_node vsink vsinkr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKR0_S1 vsinkr0_0 vsink vsinkr0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKR0_S2 vsinkr0_1 vsink vsinkr0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKR0_S3 vsinkr0_2 vsink vsinkr0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKR0_S4 vsinkr0_3 vsink vsinkr0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKR0_S5 vsinkr0_4 vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKC0_S0 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKC1_S0 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKC2_S0 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSINKF0_S0 vsink vsrc vsinkf0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF0_S1 vsinkf0_0 vsrc vsinkf0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF0_S2 vsinkf0_1 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF1_S0 vsink vsrc vsinkf1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF1_S1 vsinkf1_0 vsrc vsinkf1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF1_S2 vsinkf1_1 vsrc vsinkf1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVSINKF1_S3 vsinkf1_2 vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bp_tail
XBP_TAILD0_S0 bp_tail bp_tail bp_taild0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_TAILD0_S1 bp_taild0_0 bp_tail bp_taild0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_TAILD0_S2 bp_taild0_1 bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_TAILF0_S0 bp_tail ibias bp_tailf0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF0_S1 bp_tailf0_0 ibias bp_tailf0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF0_S2 bp_tailf0_1 ibias bp_tailf0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF0_S3 bp_tailf0_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF1_S0 bp_tail ibias bp_tailf1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF1_S1 bp_tailf1_0 ibias bp_tailf1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF1_S2 bp_tailf1_1 ibias bp_tailf1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_TAILF1_S3 bp_tailf1_2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bp_load
XBP_LOADD0_S0 bp_load bp_load bp_loadd0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD0_S1 bp_loadd0_0 bp_load bp_loadd0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD0_S2 bp_loadd0_1 bp_load bp_loadd0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD0_S3 bp_loadd0_2 bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD1_S0 bp_load bp_load bp_loadd1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD1_S1 bp_loadd1_0 bp_load bp_loadd1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD1_S2 bp_loadd1_1 bp_load bp_loadd1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADD1_S3 bp_loadd1_2 bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_LOADF0 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bp_cas
XBP_CASR0_S0 bp_cas bp_cas bp_casr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR0_S1 bp_casr0_0 bp_cas bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S0 bp_cas bp_cas bp_casr1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S1 bp_casr1_0 bp_cas bp_casr1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S2 bp_casr1_1 bp_cas bp_casr1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S3 bp_casr1_2 bp_cas bp_casr1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S4 bp_casr1_3 bp_cas bp_casr1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S5 bp_casr1_4 bp_cas bp_casr1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S6 bp_casr1_5 bp_cas bp_casr1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASR1_S7 bp_casr1_6 bp_cas bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW0 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW1 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW2 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW3 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW4 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW5 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW6 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW7 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW8 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW9 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW10 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW11 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW12 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW13 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW14 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASW15 vdd bp_fold bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASF0 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASF1 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASF2 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASF3 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASF4 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASF5 bp_cas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_CASS0 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASS1 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASS2 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASS3 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_CASS4 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bp_fold
XBP_FOLDR0_S0 bp_fold_node bp_fold bp_foldr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S1 bp_foldr0_0 bp_fold bp_foldr0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S2 bp_foldr0_1 bp_fold bp_foldr0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S3 bp_foldr0_2 bp_fold bp_foldr0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S4 bp_foldr0_3 bp_fold bp_foldr0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S5 bp_foldr0_4 bp_fold bp_foldr0_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S6 bp_foldr0_5 bp_fold bp_foldr0_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDR0_S7 bp_foldr0_6 bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDC0_S0 bp_fold bp_cas bp_foldc0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDC0_S1 bp_foldc0_0 bp_cas bp_foldc0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDC0_S2 bp_foldc0_1 bp_cas bp_foldc0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDC0_S3 bp_foldc0_2 bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP_FOLDF0_S0 bp_fold bp_tail bp_foldf0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP_FOLDF0_S1 bp_foldf0_0 bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bn_tail
XBN_TAILD0_S0 bn_tail bn_tail bn_taild0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_TAILD0_S1 bn_taild0_0 bn_tail bn_taild0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_TAILD0_S2 bn_taild0_1 bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_TAILF0 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_TAILF1 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_TAILF2 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_TAILF3 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_TAILF4 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bn_load
XBN_LOADD0_S0 bn_load bn_load bn_loadd0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD0_S1 bn_loadd0_0 bn_load bn_loadd0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD0_S2 bn_loadd0_1 bn_load bn_loadd0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD0_S3 bn_loadd0_2 bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S0 bn_load bn_load bn_loadd1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S1 bn_loadd1_0 bn_load bn_loadd1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S2 bn_loadd1_1 bn_load bn_loadd1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S3 bn_loadd1_2 bn_load bn_loadd1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S4 bn_loadd1_3 bn_load bn_loadd1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S5 bn_loadd1_4 bn_load bn_loadd1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S6 bn_loadd1_5 bn_load bn_loadd1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S7 bn_loadd1_6 bn_load bn_loadd1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S8 bn_loadd1_7 bn_load bn_loadd1_8 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S9 bn_loadd1_8 bn_load bn_loadd1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S10 bn_loadd1_9 bn_load bn_loadd1_10 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S11 bn_loadd1_10 bn_load bn_loadd1_11 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S12 bn_loadd1_11 bn_load bn_loadd1_12 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S13 bn_loadd1_12 bn_load bn_loadd1_13 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S14 bn_loadd1_13 bn_load bn_loadd1_14 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADD1_S15 bn_loadd1_14 bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_LOADF0 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_LOADF1 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_LOADF2 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_LOADF3 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bn_cas
XBN_CASR0_S0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASR1_S0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASR2_S0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW0 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW1 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW2 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW3 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW4 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW5 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW6 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW7 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW8 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW9 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW10 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW11 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW12 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW13 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW14 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASW15 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASF0 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_CASF1 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_CASF2 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_CASF3 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_CASF4 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_CASS0 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS1 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS2 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS3 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS4 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS5 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS6 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS7 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS8 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS9 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS10 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS11 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS12 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_CASS13 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bn_fold
XBN_FOLDR0_S0 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_FOLDC0_S0 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN_FOLDF0_S0 bn_fold bn_tail bn_foldf0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_FOLDF0_S1 bn_foldf0_0 bn_tail bn_foldf0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_FOLDF0_S2 bn_foldf0_1 bn_tail bn_foldf0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_FOLDF0_S3 bn_foldf0_2 bn_tail bn_foldf0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_FOLDF0_S4 bn_foldf0_3 bn_tail bn_foldf0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN_FOLDF0_S5 bn_foldf0_4 bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass capacitors, each line to its own rail
XCAPVTAIL0 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL1 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL2 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL3 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL4 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL5 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL6 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL7 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL8 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL9 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL10 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL11 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL12 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL13 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL14 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL15 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL16 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL17 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL18 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL19 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL20 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL21 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL22 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL23 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL24 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL25 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL26 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL27 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL28 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL29 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL30 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCAPVTAIL31 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias_gen
