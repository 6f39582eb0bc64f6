* bias_gen
* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file.
.subckt bias_gen ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load vdd vss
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
XPM2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPM3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPF0 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPF1 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPF2 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPF3 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* vtail
XVTAILD0 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD1 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILD2 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVTAILF0 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF1 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF2 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF3 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF4 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF5 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF6 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF7 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF8 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF9 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVTAILF10 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* refp
XREFPR0 refp_gate refp_gate refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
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
XREFPS2 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* vsink
XVSINKR0 vsink_node vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC0 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC1 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC2 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC3 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC4 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC5 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC6 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC7 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC8 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC9 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC10 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC11 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC12 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC13 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKC14 vsink refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSINKF0 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF1 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF2 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF3 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF4 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF5 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF6 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF7 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF8 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF9 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF10 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF11 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF12 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSINKF13 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* refn
XREFNR0 refn_gate refn_gate refn vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW0 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW1 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW2 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW3 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW4 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW5 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW6 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW7 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW8 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW9 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW10 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW11 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW12 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW13 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW14 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNW15 vss vsrc refn refn sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNF0 refn_gate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XREFNS0 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNS1 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XREFNS2 refn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* vsrc
XVSRCR0 vsrc_node vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR1 vsrc_node vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCR2 vsrc_node vsrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC0 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC1 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC2 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC3 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC4 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC5 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC6 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC7 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC8 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC9 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCC10 vsrc refn_gate vsrc_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=5.58 ps=5.58
XVSRCF0 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF1 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF2 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF3 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF4 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF5 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF6 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF7 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF8 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XVSRCF9 vsrc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_tail
XBP_TAILD0 bp_tail bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD1 bp_tail bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD2 bp_tail bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD3 bp_tail bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILD4 bp_tail bp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_TAILF0 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF1 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF2 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF3 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF4 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF5 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF6 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_TAILF7 bp_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_load
XBP_LOADD0 bp_load bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADD1 bp_load bp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_LOADF0 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_LOADF1 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_LOADF2 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_LOADF3 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_LOADF4 bp_load ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_cas
XBP_CASR0 bp_cas bp_cas bp_cas_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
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
XBP_CASS5 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_CASS6 bp_cas_node ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
* bp_fold
XBP_FOLDR0 bp_fold_node bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR1 bp_fold_node bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR2 bp_fold_node bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDR3 bp_fold_node bp_fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC0 bp_fold bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC1 bp_fold bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC2 bp_fold bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC3 bp_fold bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDC4 bp_fold bp_cas bp_fold_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBP_FOLDF0 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF1 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF2 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF3 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF4 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF5 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF6 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF7 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF8 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF9 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF10 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF11 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF12 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF13 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF14 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF15 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF16 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF17 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF18 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF19 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF20 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF21 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBP_FOLDF22 bp_fold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_tail
XBN_TAILD0 bn_tail bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD1 bn_tail bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILD2 bn_tail bn_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_TAILF0 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF1 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF2 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF3 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF4 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF5 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF6 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF7 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF8 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF9 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF10 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF11 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF12 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF13 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF14 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF15 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF16 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF17 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF18 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF19 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF20 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF21 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_TAILF22 bn_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_load
XBN_LOADD0 bn_load bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD1 bn_load bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADD2 bn_load bn_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_LOADF0 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF1 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF2 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF3 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF4 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF5 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF6 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF7 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF8 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF9 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF10 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF11 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF12 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF13 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF14 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF15 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF16 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF17 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF18 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_LOADF19 bn_load pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_cas
XBN_CASR0 bn_cas bn_cas bn_cas_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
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
XBN_CASW12 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW13 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW14 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW15 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW16 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW17 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW18 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW19 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW20 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW21 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW22 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASW23 vss bn_fold bn_cas_node bn_cas_node sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASF0 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_CASF1 bn_cas ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_CASS0 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS1 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS2 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_CASS3 bn_cas_node pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
* bn_fold
XBN_FOLDR0 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR1 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR2 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDR3 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDC0 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDC1 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDC2 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35 ad=1.45 as=1.45 pd=5.58 ps=5.58
XBN_FOLDF0 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_FOLDF1 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_FOLDF2 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_FOLDF3 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBN_FOLDF4 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends bias_gen
