boost_ota loop gain in the hold phase of the S/H
* A probe in front of each input carries a series voltage source and a
* shunt current source, driven in antiphase in the two halves. One AC run
* injects the voltage and the next the current, and the loop gain is the
* combination of both (Middlebrook's double injection), so the probe's
* place between Cs and the pair's gates does not bias it. The open-loop
* gain is read at the block's own pins in the voltage run. The command
* benches/loop.tcl adds the sizes' parameters and writes the results.

Vdd vdd 0 {vdd}
Vblock vdd vdd_block 0
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd_block vss inp inn outp outn vcm ibias boost_ota
Xhold outp outn feed_p feed_n vdd vss hold_network

* probes, the n half turned round
Vprobep inp feed_p dc 0 ac 1
Iprobep 0 inp dc 0 ac 0
Vproben feed_n inn dc 0 ac 1
Iproben inn 0 dc 0 ac 0

.control
op
let supply_ma = i(vblock) * 1000
print supply_ma
ac dec 40 1 10G
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let tv = -(v(feed_p) - v(feed_n)) / (v(inp) - v(inn))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1 10G
let into_feed = i(vprobep) + i(vproben)
let into_pins = 2 - into_feed
let ti = into_feed / into_pins
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let a = ac1.a
let a_mag = mag(a)
let a_phase = cph(a) * 180 / pi
let t_mag = mag(t)
let t_phase = cph(t) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata loop.txt a_mag a_phase t_mag t_phase
.endc
.end
