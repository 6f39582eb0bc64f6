boost_ota in the hold phase of the S/H, operating point against the sizer
* The block sits in the S/H's hold-phase network, whose DC paths keep the
* pair at the sizer's input common mode. The command benches/sizer.tcl
* adds the sizes' parameters, the network and one print line for each
* device of every class.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota

Xhold outp outn inp inn vdd vss hold_network

.control
op
print v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
