# Hold-phase and CMFB studies

These decks study three cases against the plan of `boost_ota`: a common-mode loop that rings behind a settled differential output, a settling band that leaves out the static error, and CMFB followers without headroom at 1.3 V. Two decks are behavioural models of the flip-around sample-and-hold in its hold phase (beta = 0.5, Cs = 0.5 pF and Cp = 0.5 pF per side, 1 pF load per side, a 0.4 V differential step, output common mode 0.625 V). The other two place sky130A devices from the combined model library in follower circuits at 1.3 V. None of them is a bench of the block, and nothing here gates CI.

## Running the studies

You run each study from the repository root with `bash study/review2/run.sh NAME`, or all four with `bash study/review2/run.sh`. The script copies `.spiceinit` (one thread, hsa compatibility) to `/tmp/review2`, runs ngspice 45 in batch mode there and prints the figures of each run. The device decks are copied once per corner with the `.lib` and `.temp` lines replaced. Logs and corner copies stay in `/tmp/review2`, and a run whose log contains an error or a failed measure stops the script.

| NAME | Deck | Corners | Run time |
|---|---|---|---|
| cm_ringing | cm_ringing.spice | none (ideal elements) | about 1 s |
| static_band | static_band.spice | none (ideal elements) | about 1 s |
| follower_headroom | follower_headroom.spice | sf -40 C, ss -40 C, tt 27 C, ff 85 C, fs 85 C | about 3 s per corner |
| follower_sense | follower_sense.spice | the same five | about 3 s per corner |

A deck can also be run alone with `cd study/review2 && ngspice -b follower_sense.spice`, in which case it runs at the corner written in it (tt 27 C for follower_headroom, sf -40 C for follower_sense).

## Common-mode ringing (cm_ringing)

The amplifier is a one-pole transconductor with 70 dB of gain and f_u = 80 MHz into the 1.25 pF that each output sees in the hold phase. The CMFB senses (outp + outn)/2 ideally, passes the error through a one-pole amplifier and feeds an equal current into both outputs, which gives a second-order loop with its crossover at 50 MHz. An opened copy of the loop is probed in an AC run, and the phase margin is 5.0 deg for the ringing copy and 60.0 deg for the damped reference. The switches are 10 Ohm ideal switches. The common-mode kick is 20 fF from the 1.3 V hold clock into each output. The 0.4 mV band is centred on the differential output at 400 ns after the hold edge, as in the planned step bench, and the common-mode band is 1 mV around its value at 1 us.

Figures from `run.sh cm_ringing` (cm_ringing.spice, ideal elements, no corner):

| Figure | CM margin 5 deg, matched loads | 5 deg, 1% load mismatch | 60 deg, 1% load mismatch |
|---|---|---|---|
| differential settling to 0.4 mV (ns) | 27.05 | 26.36 | 27.05 |
| output common mode within 1 mV (ns) | 212.9 | 212.7 | 11.9 |
| common-mode kick at the edge (mV) | 20.6 | | 20.4 |
| largest common-mode error 40 to 60 ns after the edge (mV) | 11.7 | | |
| common-mode ringing, peak to peak 40 to 200 ns after the edge (mV) | 21.9 | 21.5 | |
| ringing in v(outp,outn), peak to peak 40 to 200 ns after the edge (uV) | 0.000002 | 126.9 | |
| ringing in v(outp,outn), largest from the edge on (uV) | | 98.6 | |
| ringing in v(outp,outn) against the common mode (dB) | | -44.6 | |

The case holds in this model. With matched loads the differential output carries no ringing at all, and its settling time equals that of the damped loop, while the output common mode is still 11.7 mV off at the 40 ns limit and needs 213 ns to come within 1 mV. With 1% load mismatch about 0.6% of the ringing (-44.6 dB) reaches the differential output, which stays inside the 0.4 mV band, so a differential figure passes either way. The envelope estimate ln(20.6) / (zeta w_n) with zeta = 0.044 and w_n = 2 pi x 50 MHz gives 220 ns, close to the simulated 213 ns. Only the output CMFB loop is modelled. A booster's common-mode loop was not simulated, and its ringing would reach the output only through the cascode gates.

## Static error and the settling band (static_band)

The amplifier has A = 70 dB and f_u = 80 MHz, and a lead-lag doublet in its forward path puts a zero at 2 MHz and a pole 3.3% above it. The zero sits below the pole because the boosted output resistance R0 (1 + A_aux(s)) gives a zero near the booster's own unity-gain frequency and a pole just above it. The output resistance is raised by the doublet ratio, so the dc gain stays at 70 dB and f_u stays at 80 MHz above the doublet. The spacing was chosen to leave about 0.36 mV at 40 ns. A copy with 160 dB of gain and no doublet gives the ideal held value, which is 400.000 mV for this network. Settling is the last exit from a 0.4 mV band, centred once on the output's own value at 400 ns and once on the ideal value.

Figures from `run.sh static_band` (static_band.spice, ideal elements, no corner):

| Figure | 70 dB, no doublet | 70 dB, doublet 3.3% apart | 70 dB, doublet 10% apart |
|---|---|---|---|
| settling, band on the own final value (ns) | 26.6 | 35.9 | 115.1 |
| settling, band on the ideal value (ns) | 30.6 | 108.6 | 197.4 |
| static error at 400 ns (%) | 0.0632 | 0.0642 | 0.0661 |
| doublet tail at 40 ns (mV) | | 0.358 | 1.054 |
| held error at 40 ns (mV) | 0.267 | 0.614 | 1.318 |
| held error at 40 ns (%) | 0.067 | 0.154 | 0.330 |

The case holds. With the band on the own final value the amplifier passes at 35.9 ns, while it holds 0.614 mV (0.154%) less than the ideal value at 40 ns and needs 108.6 ns to come within 0.4 mV of it. The static error equals 1/(beta A) = 0.0632% without the doublet. With the doublet the figure at 400 ns is 0.001% higher, because the tail has not quite died out there. A doublet 10% apart at 2 MHz leaves about 1.05 mV at 40 ns, three times the example, so 10% spacing and a 0.36 mV tail do not go together at this frequency. The hand estimate of the tail, (w_p - w_z)/(beta w_u) x exp(-w_z t) = 0.40 mV at 40 ns, agrees with the simulated 0.358 mV within 12%.

## Follower headroom (follower_headroom)

Each follower is a single device at 1.3 V with an ideal current source on its source. A PMOS (pfet_01v8_lvt, L = 0.35 um) has its body at vdd and its drain at ground, and an NMOS (nfet_01v8_lvt, L = 0.5 um, or nfet_03v3_nvt, L = 0.5 and 0.9 um) has its body and the current sink at ground and its drain at vdd. The gate is swept from -0.5 to 1.3 V. The ideal sources have unlimited compliance, so a source voltage beyond a rail means that a real current source would be off. A negative headroom in the tables is therefore to be read as none, and its exact value includes junction conduction.

Gate-source magnitude (V) from `run.sh follower_headroom` (follower_headroom.spice at each corner) with the gate at 0.6 V, at the source-bulk voltage that the follower sets itself:

| Device | W (um) | ID (uA) | sf, -40 C | ss, -40 C | tt, 27 C | ff, 85 C | fs, 85 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pfet_01v8_lvt, L 0.35 | 5 | 5 | 0.641 | 0.603 | 0.416 | 0.246 | 0.207 |
| pfet_01v8_lvt, L 0.35 | 5 | 0.5 | 0.539 | 0.499 | 0.295 | 0.112 | 0.070 |
| pfet_01v8_lvt, L 0.35 | 50 | 50 | 0.639 | 0.602 | 0.416 | 0.248 | 0.210 |
| pfet_01v8_lvt, L 0.35 | 50 | 5 | 0.539 | 0.500 | 0.297 | 0.116 | 0.075 |
| nfet_01v8_lvt, L 0.5 | 5 | 5 | 0.547 | 0.598 | 0.542 | 0.493 | 0.545 |
| nfet_01v8_lvt, L 0.5 | 5 | 0.5 | 0.472 | 0.523 | 0.454 | 0.393 | 0.445 |
| nfet_01v8_lvt, L 0.5 | 50 | 50 | 0.543 | 0.592 | 0.536 | 0.488 | 0.538 |
| nfet_01v8_lvt, L 0.5 | 50 | 5 | 0.468 | 0.517 | 0.449 | 0.389 | 0.438 |
| nfet_03v3_nvt, L 0.5 | 5 | 5 | -0.107 | -0.013 | -0.124 | -0.232 | -0.130 |
| nfet_03v3_nvt, L 0.5 | 5 | 0.5 | -0.173 | -0.078 | -0.208 | -0.332 | -0.230 |
| nfet_03v3_nvt, L 0.5 | 50 | 50 | -0.101 | -0.011 | -0.130 | -0.249 | -0.147 |
| nfet_03v3_nvt, L 0.5 | 50 | 5 | -0.164 | -0.074 | -0.212 | -0.348 | -0.246 |
| nfet_03v3_nvt, L 0.9 | 5 | 5 | 0.113 | 0.190 | 0.117 | 0.052 | 0.130 |
| nfet_03v3_nvt, L 0.9 | 5 | 0.5 | 0.034 | 0.111 | 0.026 | -0.050 | 0.027 |
| nfet_03v3_nvt, L 0.9 | 50 | 50 | 0.115 | 0.188 | 0.117 | 0.053 | 0.127 |
| nfet_03v3_nvt, L 0.9 | 50 | 5 | 0.036 | 0.109 | 0.025 | -0.049 | 0.025 |

Gate limit (V) for 0.15 V across the current source, from the same runs. A PMOS follower has that headroom only below the highest gate, and an NMOS follower only above the lowest gate:

| Device | W (um) | ID (uA) | Limit | sf, -40 C | ss, -40 C | tt, 27 C | ff, 85 C | fs, 85 C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pfet_01v8_lvt, L 0.35 | 5 | 5 | highest | 0.488 | 0.535 | 0.765 | 0.973 | 1.022 |
| pfet_01v8_lvt, L 0.35 | 5 | 0.5 | highest | 0.613 | 0.662 | 0.913 | 1.138 | 1.191 |
| pfet_01v8_lvt, L 0.35 | 50 | 50 | highest | 0.491 | 0.536 | 0.765 | 0.972 | 1.019 |
| pfet_01v8_lvt, L 0.35 | 50 | 5 | highest | 0.614 | 0.661 | 0.910 | 1.134 | 1.185 |
| nfet_01v8_lvt, L 0.5 | 5 | 5 | lowest | 0.714 | 0.775 | 0.708 | 0.650 | 0.712 |
| nfet_01v8_lvt, L 0.5 | 5 | 0.5 | lowest | 0.626 | 0.687 | 0.605 | 0.533 | 0.594 |
| nfet_01v8_lvt, L 0.5 | 50 | 50 | lowest | 0.709 | 0.767 | 0.702 | 0.645 | 0.703 |
| nfet_01v8_lvt, L 0.5 | 50 | 5 | lowest | 0.621 | 0.679 | 0.599 | 0.528 | 0.586 |
| nfet_03v3_nvt, L 0.5 | 5 | 5 | lowest | -0.030 | 0.076 | -0.058 | -0.192 | -0.072 |
| nfet_03v3_nvt, L 0.5 | 5 | 0.5 | lowest | -0.105 | 0.001 | -0.156 | -0.312 | -0.191 |
| nfet_03v3_nvt, L 0.5 | 50 | 50 | lowest | -0.027 | 0.074 | -0.061 | -0.198 | -0.082 |
| nfet_03v3_nvt, L 0.5 | 50 | 5 | lowest | -0.101 | 0.001 | -0.158 | -0.314 | -0.198 |
| nfet_03v3_nvt, L 0.9 | 5 | 5 | lowest | 0.195 | 0.288 | 0.198 | 0.117 | 0.211 |
| nfet_03v3_nvt, L 0.9 | 5 | 0.5 | lowest | 0.104 | 0.196 | 0.092 | -0.002 | 0.091 |
| nfet_03v3_nvt, L 0.9 | 50 | 50 | lowest | 0.197 | 0.286 | 0.197 | 0.118 | 0.208 |
| nfet_03v3_nvt, L 0.9 | 50 | 5 | lowest | 0.107 | 0.194 | 0.091 | -0.001 | 0.088 |

Headroom (V) for the current source from follower_headroom.spice at sf, -40 C over the output range, with the follower gate on the output. Values below 0.15 V, where the current source leaves saturation, are in bold:

| Device | W (um) | ID (uA) | 0.35 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pfet_01v8_lvt, L 0.35 | 5 | 5 | 0.263 | 0.181 | **0.140** | **0.100** | **0.059** | **0.019** | **-0.022** | **-0.062** | **-0.102** | **-0.181** |
| pfet_01v8_lvt, L 0.35 | 50 | 5 | 0.366 | 0.284 | 0.243 | 0.202 | 0.161 | **0.121** | **0.080** | **0.040** | **-0.001** | **-0.081** |
| nfet_01v8_lvt, L 0.5 | 5 | 5 | **-0.157** | **-0.074** | **-0.032** | **0.010** | **0.053** | **0.095** | **0.138** | 0.180 | 0.223 | 0.309 |
| nfet_01v8_lvt, L 0.5 | 50 | 5 | **-0.078** | **0.005** | **0.047** | **0.089** | **0.132** | 0.174 | 0.217 | 0.260 | 0.303 | 0.389 |
| nfet_03v3_nvt, L 0.5 | 5 | 5 | 0.487 | 0.575 | 0.619 | 0.663 | 0.707 | 0.751 | 0.795 | 0.838 | 0.881 | 0.967 |
| nfet_03v3_nvt, L 0.5 | 50 | 5 | 0.545 | 0.633 | 0.677 | 0.721 | 0.764 | 0.808 | 0.851 | 0.895 | 0.938 | 1.023 |
| nfet_03v3_nvt, L 0.9 | 5 | 5 | 0.279 | 0.362 | 0.404 | 0.445 | 0.487 | 0.529 | 0.571 | 0.613 | 0.655 | 0.739 |
| nfet_03v3_nvt, L 0.9 | 50 | 5 | 0.354 | 0.438 | 0.480 | 0.522 | 0.564 | 0.607 | 0.649 | 0.691 | 0.733 | 0.818 |

The other four corners are printed by the same run. The PMOS headroom rises with temperature and with the fast PMOS corners, and at tt 27 C the 5 um PMOS keeps 0.15 V up to a gate of 0.765 V.

The PMOS claim holds in substance. At sf, -40 C and 1 uA/um the source-gate voltage is 0.641 V, so a gate at 0.6 V puts the source at 1.241 V and leaves 59 mV, and a gate at 0.8 V would need the source 0.10 V above vdd. Ten times the width at the same current lowers the source-gate voltage by 102 mV (sf, -40 C) to 132 mV (fs, 85 C), more than the 65 mV of the claim, and still leaves the follower short of headroom above a gate of 0.614 V. The nfet_01v8_lvt follower needs 0.49 to 0.60 V at 1 uA/um over the five corners, and with its gate at 0.6 V it leaves only 2 mV (ss, -40 C) to 107 mV (ff, 85 C) for its sink. Over the 0.35 to 0.9 V output range at sf, -40 C the PMOS half works only below 0.49 V and the NMOS half only above 0.71 V, so neither covers vcm. The native device has headroom over the whole range at every corner run. At L = 0.5 um its source sits above its gate (VGS -0.01 to -0.25 V at 1 uA/um), and at L = 0.9 um its VGS is 0.05 to 0.19 V.

## Follower sensing (follower_sense)

The outputs are driven as outp = 0.6 + vd/2 and outn = 0.6 - vd/2, with vd from -0.4 to 0.4 V. Every follower is 5 um wide at 5 uA (1 uA/um) and has a simple mirror as its current source, a 5 um by 1 um pfet_01v8_lvt or nfet_01v8_lvt biased by an ideal 5 uA reference. Each network has matched followers on outp, on outn and on a vcm replica, and its sensed error is the mean of the two output followers' sources minus the replica's source.

| Network | Followers |
|---|---|
| complementary, mirrors | pfet_01v8_lvt (L 0.35) and nfet_01v8_lvt (L 0.5) on each node, the sensed error being the mean of the two halves |
| complementary, ideal sources | the same with ideal current sources of unlimited compliance |
| native, L 0.5 | nfet_03v3_nvt, L = 0.5 um |
| native, L 0.9 | nfet_03v3_nvt, L = 0.9 um |

This complementary network is a stand-in. It has the follower types of the transistor-network CMFB that the 65-nm OTA paper cites in section III.E, but the paper's figure is missing from the copied text, so its exact connection is not reproduced. A second copy of each network with mirrors closes an ideal servo that moves the output common mode until the sensed error is zero, and its shift from 0.6 V is the output common-mode error that a CMFB with an ideal error amplifier would leave. Both networks are symmetric in outp and outn, so every error is even in vd.

Sensed error and output common-mode error (mV) from `run.sh follower_sense` (follower_sense.spice at sf, -40 C, 1.3 V):

| Network | vd 0.1 V | vd 0.2 V | vd 0.3 V | vd 0.4 V |
| --- | --- | --- | --- | --- |
| complementary, mirrors, sensed | 0.94 | 3.16 | 5.96 | 8.55 |
| PMOS half alone, sensed | -2.16 | -8.57 | -19.07 | -33.30 |
| NMOS half alone, sensed | 4.03 | 14.88 | 30.98 | 50.40 |
| complementary, ideal sources, sensed | 0.01 | 0.02 | 0.05 | 0.09 |
| native, L 0.5, sensed | -0.07 | -0.28 | -0.64 | -1.16 |
| native, L 0.9, sensed | 0.02 | 0.09 | 0.21 | 0.38 |
| complementary, mirrors, output CM error | -1.50 | -5.61 | -11.87 | -18.59 |
| native, L 0.5, output CM error | 0.08 | 0.32 | 0.74 | 1.34 |
| native, L 0.9, output CM error | -0.03 | -0.11 | -0.25 | -0.46 |

Replica currents at vd = 0 and errors (mV) at vd = 0.4 V from follower_sense.spice at each corner:

| Figure | sf, -40 C | ss, -40 C | tt, 27 C | ff, 85 C | fs, 85 C |
| --- | --- | --- | --- | --- | --- |
| PMOS replica current, share of 5 uA (%) | 58 | 68 | 91 | 100 | 102 |
| NMOS replica current, share of 5 uA (%) | 75 | 46 | 74 | 86 | 71 |
| complementary, mirrors, sensed | 8.55 | 16.42 | 20.48 | 15.46 | 22.05 |
| complementary, ideal sources, sensed | 0.09 | 0.17 | 0.32 | 0.43 | 0.46 |
| native, L 0.5, sensed | -1.16 | -0.69 | -1.44 | -2.36 | -1.56 |
| native, L 0.9, sensed | 0.38 | 0.52 | 0.39 | 0.29 | 0.43 |
| complementary, mirrors, output CM error | -18.59 | -33.66 | -34.27 | -23.62 | -35.26 |
| native, L 0.5, output CM error | 1.34 | 0.79 | 1.69 | 2.85 | 1.86 |
| native, L 0.9, output CM error | -0.46 | -0.63 | -0.47 | -0.36 | -0.53 |

With mirror current sources the complementary network leaves 18.6 mV of output common-mode error at sf, -40 C and 23.6 to 35.3 mV at the other corners, against the 10 mV stretch row. The PMOS half fails at the cold corners, and the NMOS half fails at every corner because its sink has less than 0.12 V at the 0.6 V common mode. With ideal current sources the same followers sense within 0.5 mV, so the error comes from the current sources' headroom and not from the followers. The native-only networks stay within 2.9 mV (L = 0.5 um) and 0.63 mV (L = 0.9 um) at every corner run.

## What was not run

The supplies of 1.4 and 1.5 V, mismatch, noise and any transient of the followers were not run. No booster common-mode loop was modelled, and no part of the OTA was simulated at transistor level. The native follower's source level (up to about 1 V at L = 0.5 um) was not checked against the input range of the CMFB stage that follows it.
