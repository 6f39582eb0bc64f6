boost_ota start-up from a supply ramp
* The supply ramps from 0 to vdd in 1 us with the reference applied
* throughout. The hold-phase network is the sizer bench's, with 1 MOhm DC
* paths, so that the inputs reach their level well inside the run. The
* operating point is solved first with vdd at its DC value, then the
* transient starts from zero. The command benches/startup.tcl adds the
* sizes' parameters and the nodes that it compares.

Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota

* loads
CLp outp 0 {cl}
CLn outn 0 {cl}

* outp through its switch and Cs to inn
XSNp outp vdd bottom_p vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
XSPp outp vss bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
CSp bottom_p inn {cs}
CPn inn 0 {cp}

* outn through its switch and Cs to inp
XSNn outn vdd bottom_n vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
XSPn outn vss bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
CSn bottom_n inp {cs}
CPp inp 0 {cp}

* DC paths through the level shift
Vshiftp shift_p bottom_p {input_cm - vcm}
Rdcp shift_p inn 1e6
Vshiftn shift_n bottom_n {input_cm - vcm}
Rdcn shift_n inp 1e6

.control
op
.endc
.end
