boost_ota start-up from a supply ramp
* The supply ramps from 0 to vdd in 1 us with the reference applied
* throughout. The hold-phase network has 1 MOhm DC paths, so that the
* inputs reach their level well inside the run. The operating point is
* solved first with vdd at its DC value, then the transient starts from
* zero. The command benches/startup.tcl adds the sizes' parameters, the
* network and the nodes that it compares.

Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota

Xhold outp outn inp inn vdd vss hold_network dc_path=1e6

.control
op
.endc
.end
