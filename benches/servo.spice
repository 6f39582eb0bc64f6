boost_ota open loop with a DC servo, the second simulation of the loop bench
* The block sits in the hold-phase network as in the loop bench, but each
* input pin is fed from an ideal source through 1 F, while 1 MH joins it to
* its network node. At DC the network closes the loop and sets the
* operating point. At every frequency of the sweep the source sets the
* pins, so the gain at the pins is the open-loop gain.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vdd ibias {reference}

Xdut vdd vss inp inn outp outn vcm ibias boost_ota
Xhold outp outn feed_p feed_n vdd vss hold_network

* DC servo and AC drive
Lservop feed_p inp 1e6
Lservon feed_n inn 1e6
Cdrivep inp drive_p 1
Cdriven inn drive_n 1
Vdrivep drive_p 0 dc 0 ac 0.5
Vdriven drive_n 0 dc 0 ac -0.5

.control
op
ac dec 40 1 10G
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a_mag = mag(a)
let a_phase = cph(a) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata servo.txt a_mag a_phase
.endc
.end
