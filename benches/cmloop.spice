boost_ota common-mode loop gains in the hold phase of the S/H
* Each common-mode loop is opened where its driver meets its load: the
* CMFB's output at the controlled sinks' gates, and each booster's outputs
* at the cascode gates. The command benches/cmloop.tcl brings those nets
* out of the block as ports. A probe of a series voltage source and a
* shunt current source sits in each net, driven in phase in both halves,
* and two AC runs give each loop gain by double injection.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias vcmfb_drive vcmfb gp_drive gp gn_drive gn hp_drive hp hn_drive hn boost_ota
Xhold outp outn inp inn vdd vss hold_network

* CMFB probe
Vprobe_cmfb vcmfb vcmfb_drive dc 0 ac 0
Iprobe_cmfb 0 vcmfb dc 0 ac 0

* booster_p probes
Vprobe_gp gp gp_drive dc 0 ac 0
Iprobe_gp 0 gp dc 0 ac 0
Vprobe_gn gn gn_drive dc 0 ac 0
Iprobe_gn 0 gn dc 0 ac 0

* booster_n probes
Vprobe_hp hp hp_drive dc 0 ac 0
Iprobe_hp 0 hp dc 0 ac 0
Vprobe_hn hn hn_drive dc 0 ac 0
Iprobe_hn 0 hn dc 0 ac 0

.control
.endc
.end
