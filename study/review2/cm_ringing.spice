* common-mode ringing behind a settled differential output

.param vcm=0.625 vin_cm=0.625 vamp_cm=0.3 vstep=0.4
.param cs=0.5p cp=0.5p cl=1p cclk=20f
.param fu=80e6 gain_db=70
.param ccm={cl + cs*cp/(cs+cp)}
.param gm={2*3.14159265358979*fu*ccm}
.param ro={10**(gain_db/20)/gm}
.param fcm=50e6 g1=1m r1=10k
.param tedge=20n

* drive sample and hold clocks 0.1 ns apart
vphi1 phi1 0 pulse(1.3 0 19.8n 0.1n 0.1n 10u 20u)
vphi2 phi2 0 pulse(0 1.3 {tedge} 0.1n 0.1n 10u 20u)
vvcm vcm 0 {vcm}
vamp vamp 0 {vamp_cm}
vinp inp 0 {vin_cm + vstep/2}
vinn inn 0 {vin_cm - vstep/2}

.model switch sw vt=0.65 vh=0 ron=10 roff=1e12

* build the flip-around hold network and its CMFB loop
* Load mismatch is the only path from common to differential mode in this model.
.subckt hold outp outn inp inn vcm vamp phi1 phi2 params: pm=5 mismatch=0
.param pole={fcm/tan((90-pm)*3.14159265358979/180)}
.param g2={2*3.14159265358979*fcm*ccm*sqrt(1+(fcm/pole)**2)/(g1*r1)}
.param c1={1/(2*3.14159265358979*r1*pole)}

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
clp outp 0 {cl*(1+mismatch/2)}
cln outn 0 {cl*(1-mismatch/2)}
ckp phi2 outp {cclk}
ckn phi2 outn {cclk}

gap outp 0 xp xn {gm/2}
gan outn 0 xn xp {gm/2}
rop outp vcm {ro}
ron outn vcm {ro}

bsense sense 0 v=(v(outp)+v(outn))/2
gerr 0 err sense vcm {g1}
rerr err 0 {r1}
cerr err 0 {c1}
gcp outp 0 err 0 {g2}
gcn outn 0 err 0 {g2}
.ends

* open the CMFB loop for the AC probe
.subckt probe drive ret params: pm=5
.param pole={fcm/tan((90-pm)*3.14159265358979/180)}
.param g2={2*3.14159265358979*fcm*ccm*sqrt(1+(fcm/pole)**2)/(g1*r1)}
.param c1={1/(2*3.14159265358979*r1*pole)}
gerr 0 err drive 0 {g1}
rerr err 0 {r1}
cerr err 0 {c1}
gout ret 0 err 0 {g2}
rout ret 0 {ro}
cout ret 0 {ccm}
.ends

xsym op1 on1 inp inn vcm vamp phi1 phi2 hold pm=5 mismatch=0
xmis op2 on2 inp inn vcm vamp phi1 phi2 hold pm=5 mismatch=0.01
xdamp op3 on3 inp inn vcm vamp phi1 phi2 hold pm=60 mismatch=0.01
xsymdamp op4 on4 inp inn vcm vamp phi1 phi2 hold pm=60 mismatch=0
vprobe5 drive5 0 dc 0 ac 1
xprobe5 drive5 ret5 probe pm=5
vprobe60 drive60 0 dc 0 ac 1
xprobe60 drive60 ret60 probe pm=60

.control
* measure the opened CMFB loop
ac dec 200 1e3 1e10
let loop5 = -v(ret5)
let loop60 = -v(ret60)
meas ac fc5 when vdb(ret5)=0 fall=1
meas ac fc60 when vdb(ret60)=0 fall=1
meas ac ph5 find vp(loop5) at=fc5
meas ac ph60 find vp(loop60) at=fc60
let cm_ugf_mhz = fc5/1e6
let cm_phase_margin_deg = 180 + ph5*180/pi
let damped_cm_phase_margin_deg = 180 + ph60*180/pi
print cm_ugf_mhz cm_phase_margin_deg damped_cm_phase_margin_deg

* run the hold phase for 1 us
tran 10p 1.02u 0 10p
let t0 = 20n
let tfinal = t0 + 400n
let tend = t0 + 1u
let vod1 = v(op1) - v(on1)
let vod2 = v(op2) - v(on2)
let vod3 = v(op3) - v(on3)
let vod4 = v(op4) - v(on4)
let ocm1 = (v(op1) + v(on1))/2
let ocm2 = (v(op2) + v(on2))/2
let ocm3 = (v(op3) + v(on3))/2
meas tran final1 find vod1 at=tfinal
meas tran final2 find vod2 at=tfinal
meas tran final3 find vod3 at=tfinal
meas tran cmend1 find ocm1 at=tend
meas tran cmend2 find ocm2 at=tend
meas tran cmend3 find ocm3 at=tend

* find the last exit from 0.4 mV (differential) and 1 mV (common mode)
let band1 = abs(vod1 - final1)
let band2 = abs(vod2 - final2)
let band3 = abs(vod3 - final3)
let cmband1 = abs(ocm1 - cmend1)
let cmband2 = abs(ocm2 - cmend2)
let cmband3 = abs(ocm3 - cmend3)
meas tran ts1 when band1=0.4m cross=last
meas tran ts2 when band2=0.4m cross=last
meas tran ts3 when band3=0.4m cross=last
meas tran tc1 when cmband1=1m cross=last
meas tran tc2 when cmband2=1m cross=last
meas tran tc3 when cmband3=1m cross=last
meas tran kick1 max cmband1 from=20n to=120n
meas tran kick3 max cmband3 from=20n to=120n
meas tran late1 max cmband1 from=60n to=80n

* compare ringing once the differential band is met
* Each damped copy has the load mismatch of its ringing copy, and the difference between them is the leaked common-mode ringing.
let leak = vod2 - vod3
let leaksym = vod1 - vod4
meas tran cmpp1 pp ocm1 from=60n to=220n
meas tran cmpp2 pp ocm2 from=60n to=220n
meas tran leakpp pp leak from=60n to=220n
meas tran leakmax max leak from=20n to=1.02u
meas tran leakmin min leak from=20n to=1.02u
meas tran leaksympp pp leaksym from=60n to=220n

echo "-- symmetric, pm 5 deg"
let settling_ns = (ts1 - t0)*1e9
let cm_settling_ns = (tc1 - t0)*1e9
let cm_kick_mv = kick1*1e3
let cm_ring_pp_mv = cmpp1*1e3
let cm_error_40ns_mv = late1*1e3
let dm_ring_pp_uv = leaksympp*1e6
print settling_ns cm_settling_ns cm_kick_mv cm_ring_pp_mv cm_error_40ns_mv dm_ring_pp_uv

echo "-- 1% load mismatch, pm 5 deg"
let settling_ns = (ts2 - t0)*1e9
let cm_settling_ns = (tc2 - t0)*1e9
let cm_ring_pp_mv = cmpp2*1e3
let dm_ring_pp_uv = leakpp*1e6
let dm_ring_peak_uv = max(abs(leakmax), abs(leakmin))*1e6
let dm_to_cm_db = 20*log10(leakpp/cmpp2)
print settling_ns cm_settling_ns cm_ring_pp_mv dm_ring_pp_uv dm_ring_peak_uv dm_to_cm_db

echo "-- 1% load mismatch, pm 60 deg"
let settling_ns = (ts3 - t0)*1e9
let cm_settling_ns = (tc3 - t0)*1e9
let cm_kick_mv = kick3*1e3
print settling_ns cm_settling_ns cm_kick_mv
.endc
.end
