* source follower headroom at 1.3 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.3

vdd vdd 0 {supply}
vg g 0 0.6

* bias followers at 1 and 0.1 uA/um, 5 um and 50 um wide
* PMOS drains go to ground with the body at vdd, NMOS drains to vdd with the body at ground.
* The ideal current sources have unlimited compliance. A source voltage beyond a rail therefore means that a real current source would be off.
xp35a 0 g s_p35a vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xp35b 0 g s_p35b vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xp35c 0 g s_p35c vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35
xp35d 0 g s_p35d vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35
ip35a 0 s_p35a 5u
ip35b 0 s_p35b 0.5u
ip35c 0 s_p35c 50u
ip35d 0 s_p35d 5u

xn50a vdd g s_n50a 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xn50b vdd g s_n50b 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xn50c vdd g s_n50c 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5
xn50d vdd g s_n50d 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5
in50a s_n50a 0 5u
in50b s_n50b 0 0.5u
in50c s_n50c 0 50u
in50d s_n50d 0 5u

xnat50a vdd g s_nat50a 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
xnat50b vdd g s_nat50b 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
xnat50c vdd g s_nat50c 0 sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5
xnat50d vdd g s_nat50d 0 sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5
inat50a s_nat50a 0 5u
inat50b s_nat50b 0 0.5u
inat50c s_nat50c 0 50u
inat50d s_nat50d 0 5u

xnat90a vdd g s_nat90a 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xnat90b vdd g s_nat90b 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xnat90c vdd g s_nat90c 0 sky130_fd_pr__nfet_03v3_nvt w=50 l=0.9
xnat90d vdd g s_nat90d 0 sky130_fd_pr__nfet_03v3_nvt w=50 l=0.9
inat90a s_nat90a 0 5u
inat90b s_nat90b 0 0.5u
inat90c s_nat90c 0 50u
inat90d s_nat90d 0 5u

.control
echo "-- sweeping the follower gates"
dc vg -0.5 1.3 0.005

* read the gate-source magnitude at 0.6 V
* Suffixes: a 5 um at 1 uA/um, b 5 um at 0.1 uA/um, c 50 um at 1 uA/um, d 50 um at 0.1 uA/um.
foreach follower p35a p35b p35c p35d
  meas dc vs find v(s_$follower) at=0.6
  let vgs_{$follower} = vs - 0.6
  print vgs_{$follower}
end
foreach follower n50a n50b n50c n50d nat50a nat50b nat50c nat50d nat90a nat90b nat90c nat90d
  meas dc vs find v(s_$follower) at=0.6
  let vgs_{$follower} = 0.6 - vs
  print vgs_{$follower}
end

* read the headroom over the output range
foreach gate 350 450 500 550 600 650 700 750 800 900
  foreach follower p35a p35b p35c p35d
    meas dc vs find v(s_$follower) at={$gate}m
    let headroom_{$follower}_{$gate} = 1.3 - vs
    print headroom_{$follower}_{$gate}
  end
  foreach follower n50a n50b n50c n50d nat50a nat50b nat50c nat50d nat90a nat90b nat90c nat90d
    meas dc vs find v(s_$follower) at={$gate}m
    let headroom_{$follower}_{$gate} = vs
    print headroom_{$follower}_{$gate}
  end
end

* find the gate limits for 0.15 V of headroom
foreach follower p35a p35b p35c p35d
  meas dc limit when v(s_$follower)=1.15
  let gate_max_{$follower} = limit
  print gate_max_{$follower}
end
foreach follower n50a n50b n50c n50d nat50a nat50b nat50c nat50d nat90a nat90b nat90c nat90d
  meas dc limit when v(s_$follower)=0.15
  let gate_min_{$follower} = limit
  print gate_min_{$follower}
end
.endc
.end
