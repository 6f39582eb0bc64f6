* follower common-mode sensing at 1.3 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param supply=1.3 vcm=0.6 servo=1e3

vdd vdd 0 {supply}
vd vd 0 0
vref ref 0 {vcm}

* bias the mirrors at 1 uA/um
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
ipref pbias 0 5u
xnref nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
inref vdd nbias 5u

* define followers, 5 um at 5 uA
.subckt pfollow g s vdd pbias
vdrain drain 0 0
xf drain g s vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xs s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends
.subckt nfollow g s vdd nbias
vdrain vdd drain 0
xf drain g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xs s nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
.ends
.subckt pfollow_ideal g s vdd
xf 0 g s vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
is vdd s 5u
.ends
.subckt nfollow_ideal g s vdd
xf vdd g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
is s 0 5u
.ends
.subckt natfollow g s vdd nbias params: l=0.5
vdrain vdd drain 0
xf drain g s 0 sky130_fd_pr__nfet_03v3_nvt w=5 l={l}
xs s nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
.ends

* define sensing networks with matched followers on each output and on vcm
* The sense port carries the mean follower source minus its vcm replica and is zero for exact sensing.
.subckt comp outp outn ref sense sense_p sense_n vdd pbias nbias
xpp outp sp vdd pbias pfollow
xpn outn sn vdd pbias pfollow
xpr ref sr vdd pbias pfollow
xnp outp tp vdd nbias nfollow
xnn outn tn vdd nbias nfollow
xnr ref tr vdd nbias nfollow
bp sense_p 0 v=(v(sp)+v(sn))/2 - v(sr)
bn sense_n 0 v=(v(tp)+v(tn))/2 - v(tr)
bs sense 0 v=(v(sense_p)+v(sense_n))/2
.ends
.subckt comp_ideal outp outn ref sense sense_p sense_n vdd
xpp outp sp vdd pfollow_ideal
xpn outn sn vdd pfollow_ideal
xpr ref sr vdd pfollow_ideal
xnp outp tp vdd nfollow_ideal
xnn outn tn vdd nfollow_ideal
xnr ref tr vdd nfollow_ideal
bp sense_p 0 v=(v(sp)+v(sn))/2 - v(sr)
bn sense_n 0 v=(v(tp)+v(tn))/2 - v(tr)
bs sense 0 v=(v(sense_p)+v(sense_n))/2
.ends
.subckt native outp outn ref sense vdd nbias params: l=0.5
xp outp sp vdd nbias natfollow l={l}
xn outn sn vdd nbias natfollow l={l}
xr ref sr vdd nbias natfollow l={l}
bs sense 0 v=(v(sp)+v(sn))/2 - v(sr)
.ends

* hold the outputs about vcm
bop outp 0 v={vcm} + v(vd)/2
bon outn 0 v={vcm} - v(vd)/2
xcomp outp outn ref sense_comp sense_comp_p sense_comp_n vdd pbias nbias comp
xideal outp outn ref sense_ideal sense_ideal_p sense_ideal_n vdd comp_ideal
xnat50 outp outn ref sense_nat50 vdd nbias native l=0.5
xnat90 outp outn ref sense_nat90 vdd nbias native l=0.9

* move the outputs by an ideal servo until the sensed error is zero
bvc1 vc1 0 v={vcm} - {servo}*v(loop_comp)
bcp1 cp1 0 v=v(vc1) + v(vd)/2
bcn1 cn1 0 v=v(vc1) - v(vd)/2
xloop1 cp1 cn1 ref loop_comp loop_comp_p loop_comp_n vdd pbias nbias comp
bvc2 vc2 0 v={vcm} - {servo}*v(loop_nat50)
bcp2 cp2 0 v=v(vc2) + v(vd)/2
bcn2 cn2 0 v=v(vc2) - v(vd)/2
xloop2 cp2 cn2 ref loop_nat50 vdd nbias native l=0.5
bvc3 vc3 0 v={vcm} - {servo}*v(loop_nat90)
bcp3 cp3 0 v=v(vc3) + v(vd)/2
bcn3 cn3 0 v=v(vc3) - v(vd)/2
xloop3 cp3 cn3 ref loop_nat90 vdd nbias native l=0.9

.control
echo "-- operating point at vd = 0"
op
let p_current_pct = i(v.xcomp.xpr.vdrain)/5u*100
let n_current_pct = i(v.xcomp.xnr.vdrain)/5u*100
let nat50_current_pct = i(v.xnat50.xr.vdrain)/5u*100
let nat90_current_pct = i(v.xnat90.xr.vdrain)/5u*100
let p_source_v = v(xcomp.sr)
let n_source_v = v(xcomp.tr)
let nat50_source_v = v(xnat50.sr)
let nat90_source_v = v(xnat90.sr)
print p_current_pct n_current_pct nat50_current_pct nat90_current_pct
print p_source_v n_source_v nat50_source_v nat90_source_v

echo "-- sweeping vd from -0.4 to 0.4 V"
dc vd -0.4 0.4 0.01

* read the sensed error at the follower sources in mV
* Every network is symmetric in outp and outn. The error is even in vd, and only vd >= 0 is printed.
foreach net comp comp_p comp_n ideal ideal_p ideal_n nat50 nat90
  let sensed = v(sense_$net)*1e3
  let magnitude = abs(sensed)
  meas dc worst max magnitude
  let worst_sensed_mv_{$net} = worst
  print worst_sensed_mv_{$net}
  foreach step 100 200 300 400
    meas dc value find sensed at={$step}m
    let sensed_mv_{$net}_vd{$step} = value
    print sensed_mv_{$net}_vd{$step}
  end
end

* read the output common-mode error with the servo closed
* Loops: 1 complementary, 2 native at 0.5 um, 3 native at 0.9 um.
foreach loop 1 2 3
  let error = (v(vc$loop) - v(ref))*1e3
  let magnitude = abs(error)
  meas dc worst max magnitude
  let worst_cm_error_mv_{$loop} = worst
  print worst_cm_error_mv_{$loop}
  foreach step 100 200 300 400
    meas dc value find error at={$step}m
    let cm_error_mv_{$loop}_vd{$step} = value
    print cm_error_mv_{$loop}_vd{$step}
  end
end
.endc
.end
