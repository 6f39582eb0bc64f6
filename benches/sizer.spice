boost_ota in the hold phase of the S/H, operating point against the sizer
* Flip-around hold phase: each output drives Cs through its on transmission
* gate back to the opposite input, which also carries Cp. Cs and Cp hold
* no DC, so a 1 GOhm path through a level shift puts each input at the
* output's voltage less vcm - input_cm, which keeps the pair at the
* sizer's input common mode. Each switch is one kit device of unit-finger
* width repeated by m, as the bench is no part of the block. The command benches/sizer.tcl adds the
* sizes' parameters and one print line per device of every class.

Vdd vdd 0 {vdd}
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
Rdcp shift_p inn 1e9
Vshiftn shift_n bottom_n {input_cm - vcm}
Rdcn shift_n inp 1e9

.control
op
print v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
