* S/H hold-phase network
* Each output drives its load and, through its on transmission gate, Cs
* back to the opposite input node, which also carries Cp and the open
* reset gate to input_cm. Cs and Cp hold no DC, so a path of dc_path
* (1 GOhm unless given) through a level shift puts each input node at its output's voltage less vcm -
* input_cm. The switches are kit devices of unit-finger width repeated by
* m, as the network is no part of the block.
.subckt hold_network outp outn inp inn vdd vss dc_path=1e9

* loads
CLp outp vss {cl}
CLn outn vss {cl}

* outp through its switch and Cs to inn
XSNp outp vdd bottom_p vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XSPp outp vss bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
CSp bottom_p inn {cs}
CPn inn vss {cp}

* outn through its switch and Cs to inp
XSNn outn vdd bottom_n vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XSPn outn vss bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
CSn bottom_n inp {cs}
CPp inp vss {cp}

* open reset gates
Vincm incm vss {input_cm}
XRNp inp vss incm vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XRPp inp vdd incm vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
XRNn inn vss incm vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XRPn inn vdd incm vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}

* DC paths through the level shift
Vshiftp shift_p bottom_p {input_cm - vcm}
Rdcp shift_p inn {dc_path}
Vshiftn shift_n bottom_n {input_cm - vcm}
Rdcn shift_n inp {dc_path}
.ends hold_network
