boost_ota start-up from the zero-current state at full supply
* The supply stands at vdd from the start with the reference applied, and
* every bias line starts where the devices on it carry no current, from
* the .ic line that benches/startup.tcl writes and uic. The command also
* adds the sizes' parameters, the network and the nodes that it times.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota

Xhold outp outn inp inn vdd vss hold_network dc_path=1e6

.control
.endc
.end
