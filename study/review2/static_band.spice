* settling band against the ideal held value

.param vcm=0.625 vamp_cm=0.3 vstep=0.4
.param cs=0.5p cp=0.5p cl=1p
.param fu=80e6 doublet=2e6 spacing=0.033
.param ccm={cl + cs*cp/(cs+cp)}
.param tedge=20n

vphi1 phi1 0 pulse(1.3 0 19.8n 0.1n 0.1n 10u 20u)
vphi2 phi2 0 pulse(0 1.3 {tedge} 0.1n 0.1n 10u 20u)
vvcm vcm 0 {vcm}
vamp vamp 0 {vamp_cm}
vinp inp 0 {vcm + vstep/2}
vinn inn 0 {vcm - vstep/2}

.model switch sw vt=0.65 vh=0 ron=10 roff=1e12

* build the hold network around a one-pole amplifier with a doublet
* The zero sits below the pole, as in a boosted cascode whose booster fades above its own bandwidth.
* ro is raised by the doublet ratio so that the dc gain stays at gain_db while f_u stays at fu.
.subckt hold outp outn inp inn vcm vamp phi1 phi2 params: gain_db=70 zero=2e6 ratio=1
.param gm={2*3.14159265358979*fu*ccm}
.param ro={10**(gain_db/20)*ratio/gm}
.param rlead=1k
.param cd={1/(2*3.14159265358979*zero*rlead)}

ssp bp inp phi1 0 switch
ssn bn inn phi1 0 switch
shp bp outp phi2 0 switch
shn bn outn phi2 0 switch
stp xp vamp phi1 0 switch
stn xn vamp phi1 0 switch
sreset outp outn phi1 0 switch
csp bp xp {cs}
csn bn xn {cs}
cpp xp 0 {cp}
cpn xn 0 {cp}
clp outp 0 {cl}
cln outn 0 {cl}

ein drive 0 xp xn 1
rlead drive lead {rlead}
cdoublet drive lead {cd}
* A ratio of 1 leaves a 1 GOhm shunt, which removes the doublet without a zero-valued resistor.
rshunt lead 0 {rlead/(ratio-1+1u)}
gap outp 0 lead 0 {gm/2}
gan outn 0 0 lead {gm/2}
rop outp vcm {ro}
ron outn vcm {ro}
.ends

xideal op0 on0 inp inn vcm vamp phi1 phi2 hold gain_db=160
xplain op1 on1 inp inn vcm vamp phi1 phi2 hold gain_db=70
xslow op2 on2 inp inn vcm vamp phi1 phi2 hold gain_db=70 zero={doublet} ratio={1+spacing}
xwide op3 on3 inp inn vcm vamp phi1 phi2 hold gain_db=70 zero={doublet} ratio=1.1

.control
tran 10p 0.5u 0 10p
let t0 = 20n
let tfinal = t0 + 400n
let t40 = t0 + 40n
let vod0 = v(op0) - v(on0)
let vod1 = v(op1) - v(on1)
let vod2 = v(op2) - v(on2)
let vod3 = v(op3) - v(on3)
meas tran ideal find vod0 at=tfinal
meas tran final1 find vod1 at=tfinal
meas tran final2 find vod2 at=tfinal
meas tran final3 find vod3 at=tfinal
meas tran at40_1 find vod1 at=t40
meas tran at40_2 find vod2 at=t40
meas tran at40_3 find vod3 at=t40

* centre the 0.4 mV band on the final value and on the ideal value
let own1 = abs(vod1 - final1)
let own2 = abs(vod2 - final2)
let own3 = abs(vod3 - final3)
let true1 = abs(vod1 - ideal)
let true2 = abs(vod2 - ideal)
let true3 = abs(vod3 - ideal)
meas tran ts_own1 when own1=0.4m cross=last
meas tran ts_own2 when own2=0.4m cross=last
meas tran ts_own3 when own3=0.4m cross=last
meas tran ts_true1 when true1=0.4m cross=last
meas tran ts_true2 when true2=0.4m cross=last
meas tran ts_true3 when true3=0.4m cross=last

let ideal_held_mv = ideal*1e3
print ideal_held_mv

echo "-- 70 dB, no doublet"
let settling_own_ns = (ts_own1 - t0)*1e9
let settling_ideal_ns = (ts_true1 - t0)*1e9
let static_error_pct = (ideal - final1)/ideal*100
let held_error_40ns_mv = (ideal - at40_1)*1e3
let held_error_40ns_pct = (ideal - at40_1)/ideal*100
print settling_own_ns settling_ideal_ns static_error_pct held_error_40ns_mv held_error_40ns_pct

echo "-- 70 dB, doublet 3.3% apart"
let settling_own_ns = (ts_own2 - t0)*1e9
let settling_ideal_ns = (ts_true2 - t0)*1e9
let static_error_pct = (ideal - final2)/ideal*100
let tail_40ns_mv = (final2 - at40_2)*1e3
let held_error_40ns_mv = (ideal - at40_2)*1e3
let held_error_40ns_pct = (ideal - at40_2)/ideal*100
print settling_own_ns settling_ideal_ns static_error_pct tail_40ns_mv held_error_40ns_mv held_error_40ns_pct

echo "-- 70 dB, doublet 10% apart"
let settling_own_ns = (ts_own3 - t0)*1e9
let settling_ideal_ns = (ts_true3 - t0)*1e9
let static_error_pct = (ideal - final3)/ideal*100
let tail_40ns_mv = (final3 - at40_3)*1e3
let held_error_40ns_mv = (ideal - at40_3)*1e3
let held_error_40ns_pct = (ideal - at40_3)/ideal*100
print settling_own_ns settling_ideal_ns static_error_pct tail_40ns_mv held_error_40ns_mv held_error_40ns_pct
.endc
.end
