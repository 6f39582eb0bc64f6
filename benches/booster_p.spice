booster_p alone on the NMOS cascodes of the main amplifier
* The cascodes have their sized widths and their drains on vcm, and each
* folding node carries a main sink and one side of the input pair. An
* inductor closes the booster's loop at DC and opens it for AC, so the
* operating point is the closed loop's and one AC run gives both the
* booster's own gain and the gain around its local loop.

Vdd vdd 0 {vdd}
Vss vss 0 0

* main amplifier around the booster
Vout out 0 {vcm}
Vsink sink_gate 0 {sink_gate}
Vtail tail_node 0 {tail_node}
Vincm in_cm 0 {input_cm}
Xsinkp xp sink_gate vss vss main_sink
Xsinkn xn sink_gate vss vss main_sink
Xpairp xp in_cm tail_node vdd main_pair
Xpairn xn in_cm tail_node vdd main_pair
Xcasp out gp xp vss main_ncas
Xcasn out gn xn vss main_ncas

* booster with its biases
Vref ref 0 {reference}
Vtailb vtail 0 {bias_tail}
Vfold vfold 0 {bias_fold}
Vcas vcas 0 {bias_cascode}
Vload vload 0 {bias_load}
Xbooster sp sn gp gn ref vtail vfold vcas vload vdd vss booster_p

* loop break
Lp xp sp 1e6
Ln xn sn 1e6
Cp sp drive_p 1
Cn sn drive_n 1
Vdrivep drive_p 0 dc 0 ac 0.5
Vdriven drive_n 0 dc 0 ac -0.5

.control
op
let input_cm_error_mv = ((v(xp) + v(xn)) / 2 - v(ref)) * 1000
let output_cm = (v(gp) + v(gn)) / 2
print input_cm_error_mv output_cm
ac dec 50 1k 20G
let gain = -(v(gp) - v(gn)) / (v(sp) - v(sn))
let loop = -(v(xp) - v(xn)) / (v(sp) - v(sn))
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain find vm(gain) at=1k
meas ac waux_hz when vdb(gain)=0
meas ac loop_hz when vdb(loop)=0
meas ac loop_phase_deg find loop_phase when vdb(loop)=0
let dc_gain_db = 20 * log10(dc_gain)
let waux_mhz = waux_hz / 1e6
let loop_mhz = loop_hz / 1e6
let loop_margin_deg = 180 + loop_phase_deg
print dc_gain dc_gain_db waux_mhz loop_mhz loop_margin_deg
.endc
.end
