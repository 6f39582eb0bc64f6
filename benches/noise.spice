boost_ota in the hold phase of the S/H, input-referred noise
* The block sits in the S/H's hold-phase network. Vin lies between the
* network's node top_n and the block's inp, so that it adds to one gate
* alone and the block's pin keeps its name. Vin also drives the pair's
* gate capacitance, which the devices' own noise does not, so its gain to
* the output is near (Cs + Cp) / Cs and not the noise gain
* (Cs + Cp + Cgg) / Cs. The command benches/noise.tcl therefore refers the
* output noise by A / (1 + T) from the loop deck, and prints the figure
* referred to Vin beside it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota
Xhold outp outn top_n inn vdd vss hold_network

* input source
Vin inp top_n dc 0 ac 1

.control
.endc
.end
