boost_ota settling of a 0.4 V differential step in the flip-around S/H
* The input is sampled for 20 ns, then the hold edge begins: phi1e falls,
* phi1 falls and phi2 rises, each edge 0.5 ns, phi2 fully on 2 ns after
* the hold edge. The command benches/step.tcl adds the sizes' parameters,
* the S/H, the saved vectors and the second direction, and runs the same
* deck again with an ideal amplifier in place of the block.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota
Xsh outp outn inp inn sigp sign phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sample_hold

* signal, the held step's halves about vcm
Vsigp sigp 0 {vcm + step / 2}
Vsign sign 0 {vcm - step / 2}

* clocks
Vphi1e phi1e 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
Vphi1eb phi1eb 0 pwl(0 0 20n 0 20.5n {vdd})
Vphi1 phi1 0 pwl(0 {vdd} 20.5n {vdd} 21n 0)
Vphi1b phi1b 0 pwl(0 0 20.5n 0 21n {vdd})
Vphi2 phi2 0 pwl(0 0 21.5n 0 22n {vdd})
Vphi2b phi2b 0 pwl(0 {vdd} 21.5n {vdd} 22n 0)

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.control
.endc
.end
