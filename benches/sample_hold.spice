* Flip-around S/H with clocked transmission gates
* Each Cs samples its signal on phi1 and flips round to its output on
* phi2, its top plate held at input_cm until phi1e falls. The outputs are
* shorted together on phi1. Every gate is a kit device of unit-finger width
* repeated by m, as the network is no part of the block.
.subckt sample_hold outp outn inp inn sigp sign phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* loads
CLp outp vss {cl}
CLn outn vss {cl}

* p side: Cs samples sigp onto inn and flips round to outp
XINp sigp phi1 bottom_p vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XIPp sigp phi1b bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
XSNp outp phi2 bottom_p vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XSPp outp phi2b bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
CSp bottom_p inn {cs}
CPn inn vss {cp}

* n side: Cs samples sign onto inp and flips round to outn
XINn sign phi1 bottom_n vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XIPn sign phi1b bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
XSNn outn phi2 bottom_n vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XSPn outn phi2b bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
CSn bottom_n inp {cs}
CPp inp vss {cp}

* top plates to input_cm until phi1e falls
Vincm incm vss {input_cm}
XRNp inp phi1e incm vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XRPp inp phi1eb incm vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
XRNn inn phi1e incm vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XRPn inn phi1eb incm vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}

* outputs shorted while sampling
XONs outp phi1 outn vss sky130_fd_pr__nfet_01v8_lvt w={switch_n_finger} l={switch_n_length} m={switch_n_fingers}
+ ad={switch_n_area} as={switch_n_area} pd={switch_n_perimeter} ps={switch_n_perimeter}
XOPs outp phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w={switch_p_finger} l={switch_p_length} m={switch_p_fingers}
+ ad={switch_p_area} as={switch_p_area} pd={switch_p_perimeter} ps={switch_p_perimeter}
.ends sample_hold
