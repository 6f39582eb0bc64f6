# lizboostsizer

lizboostsizer takes a written specification to signed-off silicon on SKY130. A Tcl sizer, driven by gm/ID tables that ngspice sweeps, sizes each block, and Magic Tcl scripts draw its layout from hand-painted leaf cells. The first block is `boost_ota`, the gain-boosted folded-cascode fully differential OTA of a pipeline ADC's sample-and-hold, at 1.3 to 1.5 V with low-threshold devices.

So far the project builds the gm/ID tables of every device, sizes the main amplifier, the sample-and-hold switches, both gain boosters, the bias and the CMFB of `boost_ota`, types the netlist of the whole block, compares it with the sizer in the sizer bench, measures its gain, f_u, phase margin, noise and supply current on the schematic at every locked corner, and lays out its input pair at the sized width. It also runs the S/H step and the common-mode loops, and every row is met on the schematic. The layout of the whole block follows, and `signoff/pending` lists every part that is not built yet. `doc/boost_ota.rst` sets the simulated figures beside the sizer's predictions.

## What you need

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A technology under `$PDK_ROOT` (default `/opt/pdk`) | painting and tiling the layouts |
| ngspice 45 | the gm/ID tables, the benches and the second simulations of the tests |
| tclsh 8.6 with tcltest and tcllib | the sizer, the netlist writer and the test suite |
| `/usr/bin/python3` 3.11 or later | reading the limits file with tomllib, because Tcl has no TOML reader |
| Python with the `klayout` module, as `$PYTHON_EXE` (default `/opt/eda/bin/python3`) | the layout check |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the faults |
| GNU make, patch, git | the build, and planting faults in copies |
| gnuplot (Debian package gnuplot-nox) | the gm/ID plots |

`signoff` is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the expected result while parts of the block are still missing.

On a fresh Debian machine, `bash .ci/run` installs make, tcl, tcllib, python3, patch, git and gnuplot-nox with apt-get if they are missing, and stops with a message if one of the EDA tools above is absent.

## Commands

Run both from the repository root.

| Command | What it does |
|---|---|
| `make` | builds the tables, the sizes, every layout and netlist from source and runs `signoff run signoff/boost_ota.toml` |
| `make test` | what CI runs: the build, the layout check, the tcltest suite and the whole sign-off |

The steps can also be run one at a time.

| Target | Result |
|---|---|
| `make layout` | GDS of every cell in `build/gds/`, painted by `layout/make.tcl` |
| `make netlist` | schematic netlists in `netlist/`, typed by `netlist/make.tcl` from `design/boost_ota.sizes` |
| `make check` | the guard ring and dummy check of the input pair, and the tap piece check |
| `make tables` | gm/ID, noise and mismatch tables of every device in `build/tables/sky130/` |
| `make size` | `design/boost_ota.sizes`, `build/sizing/report.md` and `build/sizing/corners.tcl`, written by `sizer/size.tcl` |
| `make booster` | each booster alone on its cascodes at tt and at its tightest corner, against the sizer (`benches/booster.tcl`) |
| `make op` | VDS - Vdsat of every device of the block against the 50 mV saturation margin, the supply current and the current of bias_gen against the main current, at every locked corner and at fs_cold (`benches/op.tcl`) |
| `make startup` | a supply ramp at every locked corner and at fs_cold, two runs at once, with the start-up time of every bias voltage and the end values against the DC solution (`benches/startup.tcl`) |
| `make plots` | gm/ID, gain and fT plots of every device in `build/plots/` |
| `make unit` | the tcltest suite, which ends with the line `N passed, N failed` |
| `make signoff` | `signoff run signoff/boost_ota.toml` on what was built |

Every step prints its wall time as a `stage NAME: N s` line.

## Input pair

The input pair is a pfet_01v8_lvt differential pair in two rows. Row 1 repeats ABBA and row 2 repeats BAAB, so the two devices share one centroid for any even finger count. Device A has its gate on `inp` and its drain on `dp`, and device B has its gate on `inn` and its drain on `dn`. A tied-off dummy finger ends every row. An n+ guard ring in the n-well ties the well to `vdd`, and a p+ substrate ring outside it ties to `vss`.

| Port | Layer | Description |
|---|---|---|
| inp, inn | metal3, metal2 | gates |
| dp, dn | metal3 | drains |
| tail | metal3 | common source |
| vdd | metal1 | n-well ring, the body of both devices |
| vss | metal1 | substrate ring |

The finger is 5 um wide and 0.35 um long, on a 1.25 um pitch. The length and the finger count per side come from `design/boost_ota.sizes`, which the sizer writes. At 32 fingers per side (160 um) `make layout` draws the pair with its rings in 54.0 um by 26.8 um, and `signoff run signoff/boost_ota.toml` reports a bounding box of 1468.5 um2 (input_pair.area_um2), which includes the implants around the outer ring.

| Leaf cell | File | Contents |
|---|---|---|
| pair_unit | `layout/cells/pair_unit.tcl` | one finger with its gate contact and metal1 source and drain columns |
| dummy_unit | `layout/cells/dummy_unit.tcl` | the same finger with gate, source and drain joined on metal1 |
| guard_segment_n, guard_segment_p | `layout/cells/guard_segment.tcl` | 2 um straight pieces of n+ tap in n-well and of p+ substrate tap |

A lone pair_unit or dummy_unit has an n-well without a tap, which Magic's full rules refuse, so both are checked inside input_pair.

## Layout check

Extraction cannot see a guard ring with a gap, nor a row that lost its end dummy, because LVS drops shorted dummies. `layout/check_layout.py pair` reads the built GDS with KLayout, extracts every p-channel device with its nets, and fails when a row does not end in a dummy at both sides (a dummy has gate, source and drain on one net), when an end dummy's net is not the net of the n-well ring (vdd), when the n+ taps do not form a closed ring around every device, or when the p+ taps do not form a closed ring around the n-well ring. `layout/check_layout.py segment` requires a tap piece to hold one net with its port label and no device. This stands in for LVS on the tap pieces, whose empty schematics signoff's LVS refuses. The check exits with 1 when it finds a fault and with 2 when it cannot read its input.

Three planted faults in `tests/faults/` prove that the check sees what extraction cannot: `guard_ring_removed` leaves one segment out of the n-well ring, `dummy_removed` leaves out the left dummy of the first row, and `dummy_floating` removes the metal1 tie of the left dummy of the second row to the n-well ring, so that the dummy floats. `signoff run` applies each to a copy and requires `make check` to fail.

## Device tables

The sizer reads every device from gm/ID tables, which ngspice sweeps from the SKY130 models at the device's finger width. `make tables` runs one ngspice job for each device and corner, and one for the stacks of each device and corner, as many at once as there are cores, and writes gzipped tables to `build/tables/sky130/DEVICE/CORNER/`. A corner folder holds one DC table for every temperature, length and body bias (`dc_t27_l0.350_vsb0.0.txt.gz`) and one noise table at 1 MHz for every temperature, length and the body biases of the noise column below (`noise_t27_l0.350_vsb0.0.txt.gz`). A mismatch run of 100 samples at the shortest and longest table length writes A_VT of each device to `build/tables/sky130/DEVICE/avt.txt`. On the development machine the whole set took 291 s with two jobs at once (`make tables JOBS=2`) and takes 418 MB. Make runs it again when `characterise/` or `design/devices.tcl` changes.

| Device | Finger width | Table lengths | VSB of the DC tables | VSB of the noise tables |
|---|---|---|---|---|
| pfet_01v8_lvt | 5 um | 0.35, 0.5, 0.75, 1.0 um | 0, 0.2, 0.4, 0.7, 1.0, 1.2 V | 0, 0.4, 1.2 V |
| nfet_01v8_lvt | 4 um | 0.25, 0.5, 0.75, 1.0 um | 0, 0.2, 0.4, 0.7, 1.0 V | 0, 0.4, 1.0 V |
| nfet_03v3_nvt | 5 um | 0.5, 0.7, 0.8, 0.905 um | 0, 0.2, 0.4, 0.7, 0.9, 1.1 V | 0, 0.4, 1.1 V |

Every device is swept at the corners tt, ss, ff, sf and fs, at -40, 27 and 85 C, with VGS from 0 V (-0.5 V for nfet_03v3_nvt) to 1.5 V in 10 mV steps and VDS from 10 mV to 0.4 V in 10 mV steps and on to 1.5 V in 50 mV steps. The noise tables step VGS by 0.1 V and hold VDS of 0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.9 and 1.5 V. Voltages are magnitudes, so a p-channel device is described with positive values. The pfet tables go out to 1.2 V of body bias because the input pair's well is tied to vdd, and the native tables to 1.1 V because a CMFB follower on the highest output has its source about that far above vss. The models of nfet_03v3_nvt end just below L = 0.908 um, so its longest length on the 5 nm grid is 0.905 um.

The bias replicas are stacks of unit fingers in series, with their gates joined and the body of every finger on the stack's bottom source. The lower fingers of a stack sit a few mV apart, below the first VDS point of the tables, so each stack is swept as a device of its own. It is drawn with the unit width, length and diffusion of the tables, swept on the same grid at VSB = 0 only, and written to `build/tables/sky130/DEVICE/stacks/CORNER/` (`stack_t27_l1.000_k8.txt.gz`). The stack jobs alone took 203 s with two at once and take 80 MB.

| Device | Finger length | Fingers in series |
|---|---|---|
| nfet_01v8_lvt | 1.0 um | 2, 3, 4, 6, 8, 12, 16 |
| nfet_01v8_lvt | 0.5 um | 2, 3, 4, 6, 8 |
| pfet_01v8_lvt | 1.0 um | 2, 3, 4, 6, 8, 12, 16 |

A stack is read at its outer terminals, with VGS from the gate and VDS from the top drain to the bottom source. Its current, gm and gds are those of the whole stack, cgg is summed over every finger, and cgd and cdd are those of the top finger. No single finger's operating point holds the stack's gm and gds, so they are the slopes of the swept current, taken in its logarithm along VGS. vdsat is the stack's VDS at which the top finger reaches its own vdsat, which makes VDS - vdsat the top finger's margin.

The lookup interpolates between grid points and between body biases, in the logarithm for the current and the conductances, but not between lengths or temperatures. Noise is read at the point's own current density from the noise tables, as thermal noise over gm + gmb + gds and flicker noise over gm ID, and scaled by the point's own values. The lookup refuses a point outside the tables with a message rather than extrapolate, and it refuses the thermal noise of nfet_03v3_nvt in the parts of the triode region where the model gives NaN.

### Looking up a device

`sizer/lookup.tcl` prints every quantity of one operating point. You give the device, corner, temperature in C and length in um, then `vds=` and exactly one of `vgs=` (V), `gm_id=` (1/V) and `id_w=` (A/um). `vsb=` is 0 V when left out, and `kit=` selects the kit, which is sky130 by default.

```
$ tclsh sizer/lookup.tcl pfet_01v8_lvt tt 27 0.35 vds=0.5 vsb=0 gm_id=12
sky130 pfet_01v8_lvt, tt, 27 C, L = 0.35 um, solved for gm_id
quantity           value  unit       description
vgs               0.3957  V          gate-source voltage
vds               0.5000  V          drain-source voltage
vsb               0.0000  V          source-bulk voltage
id_w              0.9656  uA/um      drain current per width
gm_id             12.000  1/V        transconductance efficiency
gds_id            0.9945  1/V        output conductance per current
gm_gds              12.1  V/V        intrinsic gain
gmb_id             2.350  1/V        body transconductance per current
gm_cgg             10.69  Grad/s     gm/Cgg
ft                 1.702  GHz        transit frequency, gm/(2 pi Cgg)
cgg_w              1.084  fF/um      gate capacitance per width
cgs_w             0.5534  fF/um      gate-source capacitance per width
cgd_w          0.0002158  fF/um      gate-drain capacitance per width
cdd_w              0.376  fF/um      drain capacitance per width, with junction
vth               0.3361  V          threshold voltage
vdsat             0.1101  V          saturation voltage
thermal_w     1.3787e-25  A^2/Hz/um  thermal drain noise per width
flicker_w     8.5629e-26  A^2/Hz/um  flicker drain noise per width at 1 MHz
vn_thermal         32.05  nV/rtHz    thermal gate noise of 1 um of width
vn_flicker         25.26  nV/rtHz    flicker gate noise of 1 um of width at 1 MHz
avt                9.807  mV um      threshold mismatch constant A_VT
Voltages are magnitudes. Divide vn_thermal and vn_flicker by sqrt(W/um) for a device W um wide.
```

Capacitances and noise densities are per micron of width, and the capacitances include the overlap capacitances of the finger. `vn_thermal` and `vn_flicker` refer the drain noise to the gate of a device 1 um wide.

| Exit status | Meaning |
|---|---|
| 0 | the point was printed |
| 1 | the tables cannot serve the point, and the reason follows `lookup:` on stderr |
| 2 | the command is malformed, and the usage is printed |

From Tcl, `source sizer/gmid.tcl` and call `gmid::lookup sky130 DEVICE CORNER TEMP L VDS VSB BY VALUE`, where BY is vgs, gm_id or id_w. It returns the same quantities as a dict, in SI units, and raises an error where the command would exit with 1.

With `stack=K` the command reads the stack of K fingers instead. You then give `vds=` and exactly one of `vgs=` (V) and `id=` (the stack's drain current in A), and `vsb=` can only be 0. It prints the stack's current, gm, gds, gain, capacitances and vdsat and the unit finger width.

```
$ tclsh sizer/lookup.tcl nfet_01v8_lvt tt 27 1.0 stack=8 vds=0.6 id=1e-6
```

From Tcl, `gmid::stack_lookup sky130 DEVICE CORNER TEMP L K VDS BY VALUE`, where BY is vgs or id, returns vgs, vds, id, gm, gds, cgg, cgd, cdd, vdsat and width. `gmid::stack_current_log` gives the logarithm of the current alone, `gmid::stack_solve_vgs` the gate voltage at a current, and `gmid::stack_counts DEVICE L` the counts swept at a length. Each takes an optional VSB last and refuses any value but 0.

### Plots

`make plots` runs `sizer/plots.tcl`, which draws the curves of every device at tt, ss and ff, 27 C, VDS = 0.5 V and VSB = 0 V against ID/W on a logarithmic axis. Each table length has its own colour, and the corners are drawn solid (tt), dashed (ss) and dotted (ff). The files go to `build/plots/`, and the run takes under 10 s.

| File | Contents |
|---|---|
| `DEVICE_gm_id.png` | gm/ID |
| `DEVICE_gain.png` | intrinsic gain gm/gds, on a logarithmic axis |
| `DEVICE_ft.png` | fT = gm/(2 pi Cgg) in GHz, on a logarithmic axis |
| `DEVICE_CORNER_lL.dat` (`pfet_01v8_lvt_tt_l0.350.dat`) | one curve: VGS (V), ID/W (A/um), gm/ID (1/V), gm/gds and fT (Hz) |
| `plots.gp` | the gnuplot script that draws the PNGs |

The plots need gnuplot with the pngcairo or png terminal. `sizer/plots.tcl` stops with a `plots:` message and exit status 1 when gnuplot is not on the PATH, when a table is missing, or when gnuplot fails or leaves a PNG unwritten.

## Sizer

`make size` runs `sizer/size.tcl`. It reads the specification rows and corners from `signoff/boost_ota.limits.toml`, the project's own corner fs_cold from `signoff/boost_ota.toml`, and the design targets from `sizer/targets.tcl` (the S/H capacitors, margins, the gm/ID and length of every device class of the main amplifier and the boosters, and the fixed parts of the bias and CMFB). It then sizes the amplifier in these steps.

1. The settling budget after "A Low-Power Low-Voltage High-Performance Fully Differential OTA in 65-nm CMOS Process", section III.A, takes the static error 1/(beta A) at the gain row's limit, leaves the rest of the 0.1% to linear settling in the time left after 5 ns of slewing and 2 ns for the clock edge, and gives the least unity-gain frequency. The sizer designs for the larger of that and the unity-gain row, times the margin in the targets.
2. The hold switches are transmission gates sized at ss, -40 C, 1.3 V over outputs from 0.35 to 0.9 V, so that their pole into Cs (1 - beta) is at least five times beta w_u at the weakest level. Their on-resistance is the chord over the first 10 mV. The gate's own terminal on Cs lowers that pole, and at the weakest level no width brings it to five times beta w_u, so the sizer reports the pole with the terminal counted (149 MHz, 2.7 times beta w_u at the design target). At every corner the predictions read the on gate at vcm, whose two terminals both load the output, and the open reset gate, whose drain capacitance adds to the input side.
3. The main amplifier's widths follow from the gm/ID targets at the design corner (tt). The pair current is then scaled until the slowest corner meets the f_u target and the noisiest meets the noise target less the boosters' share (20% of its power), because the boosters are sized later. The noise counts the pair, sinks and sources, and each booster's input noise driving the conductance and capacitance of the nodes that it holds. Every device is read at its own VDS and VSB, the folding and cascode source nodes are placed so that the sinks and sources stay saturated at every corner, and vcm is put at the middle of the narrowest output range. Cp is chosen so that beta is 0.5 with the pair's gate and the open reset switch. Every width is rounded up to whole unit fingers (an even count for the pair).
4. The CMFB is checked over the output range and sized, and the bias is designed for the main amplifier, as described under Bias and CMFB below. From here on, the bias sets the nodes and currents of every corner.
5. The boosters are sized on the main amplifier's predictions, as described under Boosters below, and the booster part of the bias is designed for them.
6. The figures are predicted again at every corner with both boosters and the bias in place, and the CMFB stack is checked again over the output range that the amplifier then has. A binding row that misses at any corner, a gain less than 3 dB over its row, a device that leaves saturation, a booster outside its window or its loop margin, or slewing and booster recovery longer than the 5 ns allowance stops the sizer with a message that names the row or booster, the corner and the figure, and no file is written.

`design/boost_ota.sizes` holds the sizes, currents, node voltages and predicted gm and gds of every device class and booster, the switches, Cs, Cp and vcm, and the devices of the CMFB and bias_gen. It is committed, and CI fails when `make size` writes it differently. `build/sizing/report.md` lists the predicted figures at every corner beside their limits, with a table for each booster, and `build/sizing/corners.tcl` holds the biases and predictions of every corner for the booster bench. The effective load of equation 12 includes the cascodes' drains and the hold switch. The DC gain uses each booster's own gain at each corner. The phase margin is read where the loop gain crosses unity, with the boosted output impedance at that frequency (the booster doublet), the folding-node pole and the switch pole. The supply current adds the bias with its reference and the CMFB with the outputs at vcm, each solved at the corner. In the run behind the committed sizes (`make size`, 194 s of CPU), the worst corners predict 78.1 dB of gain (ff_hot), f_u of 96.3 MHz (ss_hot), 67.8 deg of phase margin (ss_cold), 28.2 ns of settling (ss_hot), 11.9 nV/rtHz at 1 MHz (ss_hot) and 1.066 mA from vdd (fs_hot).

## Boosters

Two fully differential folded-cascode boosters regulate the main amplifier's cascodes. `booster_p` senses the folding nodes with a pfet_01v8_lvt pair and drives the NMOS cascode gates. `booster_n` senses the PMOS cascode sources with an nfet_01v8_lvt pair and drives the PMOS cascode gates. Each folds its input pair into its own folding nodes, whose current sources sit on the far rail, and cascodes them up (or down) to the outputs. The output loads are not cascoded, because booster_p's output must reach 1.03 V at 1.3 V and booster_n's must come down to 0.32 V. A MIM capacitor (sky130_fd_pr__cap_mim_m3_1, top plate on the output) from each output to vss sets w_aux.

Each booster holds its own input nodes at a reference with a reference device of twice the input width, which shares the input pair's tail and has its gate on `ref` and its drain on the far rail. When the input common mode rises above `ref`, the reference takes more of the tail, less current reaches the folding nodes, and the outputs move the cascode gates until the inputs are back at `ref`. The loop runs through the booster's own signal path, so it needs no separate error amplifier. `outp` falls when `inp` rises and drives the cascode whose source is `inp`.

| Port | booster_p | booster_n |
|---|---|---|
| inp, inn | folding nodes of the main amplifier | PMOS cascode sources |
| outp, outn | NMOS cascode gates | PMOS cascode gates |
| ref | folding-node reference `refp` from bias_gen (0.243 V at tt) | PMOS cascode source reference `refn` from bias_gen (1.134 V at tt) |
| vtail, vfold, vcas, vload | gates of the tail, folds, booster cascodes and loads | the same |
| vdd, vss | supply | supply |

bias_gen makes the references and biases. The sizer sizes each booster in these steps:

1. The output travel in the step is read from the tables at the worst of the 45 crossings of process, temperature and supply. For booster_p the starved cascode falls to 1% of its current and the other carries twice its own, for booster_n the current stays and the outputs move by half the step.
2. The input current is the larger of what the slew condition asks, (Cc + C_par) times the fall over one main time constant beta w_u, and what keeps w_aux at least 1.5 times beta w_u. The load carries 0.3 of it and must meet the same condition for the rise. Cc is the smallest square plate (0.5 um steps) that is at least three times C_par at every corner, with the kit's cap corners.
3. gm_aux is the input device's gm times the share of its current that reaches the cascode, and A_aux is gm_aux times the output resistance. C_par is the main cascode's gate, of which Cgs counts only for the swing that its source does not follow at w_aux, and the booster's own drains and 5 fF of wiring. w_aux = gm_aux / (Cc + C_par) must lie between beta w_u and the cascode's source pole (w_p2 for booster_p) at every corner.
4. The local loop, the booster's output pole, its own folding-node pole and the cascode's source pole with the cascode's follower gain, must keep 60 deg of phase margin and cross over at 1.2 times beta w_u or more at every corner.
5. Both output branches must hold the cascode gate level, at the normal and at twice the cascode current, with every device 50 mV past its vdsat at all 45 crossings. The worst level that a branch cannot hold is refused with the booster, the crossing and the level. The fold's drain node is placed for the largest vdsat of any process and temperature, and checked there.

Because no loop gain acts on the ratio of the booster's currents, the input nodes sit at `ref` only as well as the bias sets those currents. The report gives the input-node shift for 1% more fold, tail and load current at every corner, about 1.2 to 2.1 mV per 1% of fold current. The sizer reads the currents that the bias delivers at each corner, moves the booster's input nodes to where those currents balance, and predicts the main amplifier with its nodes moved as far.

The committed sizing gives booster_p 18.84 uA in each input device and a 7.5 um square Cc (117.0 fF at tt), and booster_n 32.83 uA and a 15.0 um square Cc (459.0 fF). Over the corners the boosters predict 37.8 to 44.0 dB (booster_p) and 37.2 to 43.2 dB (booster_n), w_aux at 3.40 to 4.65 and 1.93 to 2.60 times beta w_u, 7.9 to 9.1 and 9.3 to 14.3 times below the upper edge, local loop crossovers at 2.57 and 1.43 times beta w_u at the least, and 69.6 and 72.4 deg of local loop margin at the least (`make size`).

### Booster bench

`make booster` runs `benches/booster.tcl`, which runs the decks `benches/booster_p.spice` and `benches/booster_n.spice` with ngspice at tt and at the corner where the booster's window is tightest. Each deck holds one booster with the main cascodes at their sized widths as its load, their drains on vcm, and the main sinks and pair (or the main PMOS sources) on the booster's input nodes, all biased at the sizer's gate voltages of that corner. A 1 MH inductor closes the booster's loop at DC and opens it for AC, so the operating point is the closed loop's and one AC run gives the booster's own gain and the local loop gain.

Each corner runs twice. On the gate voltages that bias_gen gives, the run fails when the DC gain, w_aux or the local loop's crossover differs from the sizer by more than 10%, when the local loop keeps less than 60 deg, or when the input common mode sits more than 1 mV from where the sizer puts it. The bias delivers slightly other currents than the booster was designed for, and the sizer moves the input nodes by the shift that those currents cause. On the gate voltages that give the booster its design currents, the run fails when the input common mode sits more than 5 mV from `ref`.

| Booster | Corner | DC gain | Predicted | w_aux (MHz) | Predicted | Loop crossover (MHz) | Predicted | Loop margin (deg) | Input common mode, design currents (mV) | Input common mode on the bias (mV) | Predicted |
|---|---|---|---|---|---|---|---|---|---|---|---|
| booster_p | tt | 125.8 | 125.7 | 233.8 | 233.2 | 183.7 | 174.7 | 72.1 | 0.02 | 2.00 | 2.08 |
| booster_p | ss_cold | 110.3 | 110.7 | 216.3 | 221.5 | 172.7 | 167.3 | 71.7 | -0.04 | 2.54 | 2.87 |
| booster_n | tt | 116.1 | 115.6 | 123.1 | 126.8 | 95.2 | 93.8 | 74.0 | -0.07 | 0.90 | 1.02 |
| booster_n | ss_cold | 139.7 | 142.1 | 119.8 | 126.0 | 90.3 | 92.8 | 75.0 | 0.04 | 14.82 | 15.50 |

The sizer's figures include 5 fF of wiring on each booster node, which the schematic bench does not have, so its predicted crossovers read a few percent low. Over all eight corners the sizer puts the input nodes up to 5.1 mV (booster_p, fs_cold) and 15.5 mV (booster_n, ss_cold) from their references, where the bias's current ratios differ most from the design.

The figures above are from `make booster` on the committed sizes. The bench's main devices come from `netlist/main_devices.spice`, which `netlist/make.tcl` types from the sizes file as one cell for each class.

## Bias and CMFB

`bias_gen` makes every bias of the block from the 10 uA reference that is sunk at the `ibias` pin. An NMOS master diode (8 fingers, L = 1 um) takes the reference, and a PMOS master diode is fed from it. Every branch is fed by a mirror of one master, an NMOS mirror for a branch of PMOS devices and a PMOS mirror for a branch of NMOS devices, so the bias has no self-biased loop and needs no start-up path.

| Output | Kind | Sets |
|---|---|---|
| vtail, bp_tail, bn_tail, bp_load, bn_load | replica diode at the biased device's density | the main tail, the booster tails and loads |
| refp, vsink | cascode-gate branch and high-swing branch on the fixed sink fingers | booster_p's reference, which is the folding nodes' target, and the sink gates |
| refn, vsrc | the same on the PMOS sources | booster_n's reference (vdd minus the drop) and the source gates |
| bp_cas, bp_fold, bn_cas, bn_fold | the same on each booster's folds | each booster's cascode and fold gates |

A cascode-gate branch has a follower whose gate is on the current source's gate, so its source sits one follower VGS from the rail. The follower's size is chosen so that this node keeps the current source's vdsat and 50 mV at every process and temperature, which makes the node track vdsat. A diode-connected cascode replica on that node gives the cascode gate. The high-swing branch is a replica of the current source held at that node by a cascode replica on that gate, and its gate is the bias of the current source. For the main sinks and sources the node is itself the booster's reference. Each replica is at least one unit finger at the density of the device that it biases, so the bias draws 0.206 mA with its reference at tt, 0.56 times the 0.371 mA of the main branches, not the tenth that the plan names (`make size`). The report `build/sizing/report.md` lists every bias voltage and branch current at every corner.

The CMFB senses `outp`, `outn` and `vcm` with three matched nfet_03v3_nvt followers (5 fingers of 5 um, L = 0.905 um, 22.6 um2 of gate each), whose sinks are mirrors of the bias master. Two native pairs compare each output's follower with vcm's follower on PMOS diode loads A and B. An NMOS diode at the sinks' density drives four of the nine sink fingers on each side (`vcmfb`). It carries a standing current from the bias master, plus the current of A mirrored in and less the current of B mirrored and returned by an NMOS mirror. The pairs' tails and loads are 24 fingers, so that the pairs leave weak inversion far enough to sense the common mode while each output carries 0.2 V of the step, and the loads still keep the pairs' headroom where the natives shift least. Because A and B are mirrored alike and the standing current sets the balance, the mirror gain sets only the loop gain. The sizer predicts the common-mode loop near 76.8 MHz at tt, and the cmloop bench finds 43.3 MHz (`doc/boost_ota.rst`).

Before it sizes the CMFB, and again with the boosters in place, `sizer/cmfb.tcl` checks the whole stack from the tables at the 15 crossings of process and temperature at 1.3 V, over the output range that every 1.3 V corner keeps (0.427 to 0.845 V). It moves each follower over the range alone, and both outputs apart about vcm. Every device must keep its vdsat and 50 mV, and each follower's sink must also keep 0.15 V. The check refuses with the crossing, the device and the output level of the worst spot. The committed sizing is tightest at fs, -40 C, in the tail of pair 1, with the outputs at 0.435 V and 28 mV to spare. The follower table of the native, pfet_01v8_lvt and nfet_01v8_lvt options from the review stays as the record of why the natives were chosen.

## Block netlist

`netlist/make.tcl` types `netlist/boost_ota.spice` from the sizes file, with `netlist/bias_gen.spice` and `netlist/cmfb.spice`. Every device is a repeated unit-finger instance of a kit device, and the block holds no ideal element.

| Port | Use |
|---|---|
| vdd, vss | supply |
| inp, inn | inputs |
| outp, outn | outputs |
| vcm | common-mode reference of the outputs |
| ibias | 10 uA reference, sunk by the block |

| Net | Node |
|---|---|
| xp, xn | folding nodes, the input pair's drains (xp under outp) |
| zp, zn | PMOS cascode sources |
| gp, gn | NMOS cascode gates, driven by booster_p |
| hp, hn | PMOS cascode gates, driven by booster_n |
| tail | the input pair's tail |

`signoff/boost_ota.toml` lists boost_ota, bias_gen and cmfb as cells with `layout = ""` until they are drawn, so signoff notes the missing layouts and runs the benches on the schematic.

## Sizer bench

The bench `sizer` is run by signoff (`tclsh benches/sizer.tcl`, with the deck `benches/sizer.spice`). The deck holds the block in the hold phase of the S/H: each output drives Cs through its on transmission gate back to the opposite input, which also carries Cp, and each output carries CL. A 1 GOhm path through a level shift puts each input at its output's voltage less vcm - input_cm, so the pair sits at the sizer's input common mode. The script flattens the netlist that signoff gives it and finds each device class by its model and terminal nets, because net names survive extraction and device names do not. It adds a print line for every device of every class, solves the operating point, and prints the gm and gds of each side of each class against the sizes file, with the worst class as `gm_error_pct` and `gds_error_pct`. A class that the netlist does not hold, a side whose width differs from the sizes, a missing or garbled value and an ngspice error each stop the bench.

At tt on the schematic (`signoff run signoff/boost_ota.toml`), the worst gm is 1.52% off (booster_n's input devices) and the worst gds 9.09% (booster_n's folds, whose drain sits further from vdd than the sizer puts it). Every other class is within 4%.

## Loop and noise benches

The benches `loop` and `noise` are run by signoff at every locked corner (`tclsh benches/loop.tcl` and `tclsh benches/noise.tcl`). Both hold the block in the hold-phase network of the S/H in `benches/hold_network.spice`, which the sizer bench and `make startup` share: Cs and Cp from the sizes file, 1 pF on each output, the sized transmission gates held on, the open reset gates to input_cm, and a DC path of 1 GOhm through a level shift from each output to the opposite input.

| Figure | Bench | How it is read |
|---|---|---|
| `dc_gain_db` | loop | A = v(outp,outn) / v(inp,inn) at the block's pins, at 1 Hz |
| `ugf_mhz` | loop | where A falls through 1, interpolated in log magnitude and log frequency |
| `phase_margin_deg` | loop | 180 deg plus the phase of T where T falls through 1, T by a double-injection probe in both halves |
| `beta` | loop | T / A at that crossing, printed only |
| `supply_ma` | loop | current from vdd into the block, the 10 uA reference not included |
| `noise_1mhz_nv` | noise | output noise of the block's devices at 1 MHz over the noise gain A / (1 + T) from the loop deck |

The noise bench also prints each device class's thermal and flicker part beside the sizer's, and the figure referred to the `.noise` source in series with the gate, which is 18% higher at tt because that source also drives the pair's gate capacitance. `benches/servo.spice` is an open-loop AC run with a DC servo that the tests use as the second simulation of A.

On the design in `design/boost_ota.sizes` (`signoff run signoff/boost_ota.toml`), every row is met on the schematic at every corner, and the worst corners are these.

| Row | Worst | Corner | Predicted there |
|---|---|---|---|
| dc_gain | 77.00 dB | ff_hot | 78.1 dB |
| unity_gain_frequency | 95.63 MHz | ff_hot | 98.4 MHz |
| phase_margin | 71.50 deg | ss_cold | 67.8 deg |
| settling | 27.13 ns | ss_hot | 28.2 ns |
| input_noise | 12.46 nV/rtHz | ff_hot | 12.66 nV/rtHz |
| supply_current | 1.103 mA | fs_hot | 1.114 mA, with the reference |
| cm_phase_margin | 55.47 deg | ff_cold | |

## Step and common-mode loop benches

The bench `step` (`tclsh benches/step.tcl`) runs the flip-around S/H of `benches/sample_hold.spice`: each Cs samples its half of the signal on phi1 with its top plate at input_cm, the outputs are shorted together, and on phi2 Cs flips round to its output. Every switch is the sized transmission gate. The hold edge begins when phi1e (the top-plate reset) falls, phi1 follows 0.5 ns later and phi2 is fully on 2 ns after the edge, the sizer's edge allowance. The held step is 0.4 V, rising and falling, about vcm. The same deck runs again with an ideal amplifier (differential gain 10^6, unity gain near 16 GHz, output common mode at vcm) in place of the block, and its final differential output is the centre of the 0.4 mV band.

| Figure | How it is read |
|---|---|
| `settling_ns` | from the hold edge to the last time the differential output leaves the band, the slower direction; 100 ns (the whole run) where the output never settles or its common mode misses |
| `static_error_pct` | the final differential output short of the ideal run's, in % of the ideal value, the larger of the two directions |
| `cm_settle_mv` | the output common mode's distance from its final value (at 120 ns) 40 ns after the hold edge, which must be within 1 mV |
| `steered_ns` | time after the hold edge that the smaller side of the pair carries less than 5% of the pair's current |
| `booster_p_excursion_mv`, `booster_n_excursion_mv` | greatest distance of each booster's outputs from their level at the hold edge |

The bench `cmloop` (`tclsh benches/cmloop.tcl`) opens the three common-mode loops where their drivers meet their loads: the CMFB's output at the controlled sinks' gates, and each booster's outputs at the cascode gates. It brings those nets out of the block as ports of a copy of the netlist, puts a probe in each, driven in phase in both halves, and reads each loop gain by double injection in the hold network of the loop bench. It prints each loop's unity-gain frequency and phase margin and, as `cm_phase_margin_deg`, the least margin, which the project's own row `cm_phase_margin` holds to at least 45 deg.

## Operating points and start-up

`make op` solves the same hold-phase deck at every locked corner of `signoff/boost_ota.limits.toml` and at fs_cold of `signoff/boost_ota.toml`, and prints VDS - Vdsat of every device, one line for each group of identical devices on the same nets. It fails when a device that the sizer places in saturation keeps less than the sizer's `saturation_margin` (50 mV, read from `sizer/targets.tcl`) at any corner, and it names the corner, the device and its VDS - Vdsat. It also prints the supply current beside the sizer's prediction, and the output common mode.

The devices below are printed with a note and not judged, because the sizer does not place them in saturation. Each is found by its instance name and nets together with its entry in the sizes file, so a main device with a similar name is still judged.

| Note | Devices |
|---|---|
| diode | every device with its drain on its gate, which the sizer reads at VDS = VGS, the outer finger of a stacked diode included |
| high-swing cascode | the cascode replica of a high-swing bias branch, which the sizer solves in whatever region it falls |
| stack inner finger | fingers S1, S2 and so on of stack j of a stacked class (`X<TAG><j>_S<i>`), whose drain is the node `<tag><j>_<i-1>` of the finger above. The outer finger S0 is judged. |
| bypass capacitor | `XCAP<LINE><i>` in bias_gen, for a line that the sizes list under `bypass`, with its gate on the line and its drain, source and body on the line's rail |

The bench also measures the current of bias_gen. Its own copy of the cells puts a 0 V source between vdd and the vdd port of bias_gen, and the 10 uA reference that the bench sinks at ibias is added to the current of that source. The main current is the drain current of the tail and of both PMOS sources in the operating point. Each corner prints both currents and their ratio, which is reported and not judged. A run that prints no bias current, or a garbled one, stops the bench with exit status 2.

| Corner | Least VDS - Vdsat (mV) | Device | Supply (mA) | Predicted (mA) | Output common mode (V) | Bias (uA) | Main (uA) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 66.6 | controlled sink | 0.978 | 0.977 | 0.645 | 206.5 | 370.7 | 0.557 |
| ss_cold | 64.7 | controlled sink | 0.826 | 0.827 | 0.656 | 179.8 | 317.9 | 0.566 |
| ss_hot | 57.3 | controlled sink | 0.939 | 0.939 | 0.651 | 199.4 | 358.0 | 0.557 |
| ff_hot | 61.5 | controlled sink | 1.039 | 1.039 | 0.638 | 214.8 | 387.5 | 0.554 |
| ff_cold | 76.2 | fixed sink | 1.018 | 1.017 | 0.642 | 214.2 | 384.7 | 0.557 |
| sf_cold | 62.8 | controlled sink | 0.830 | 0.831 | 0.651 | 179.8 | 314.4 | 0.572 |
| fs_hot | 55.9 | bn_fold replica in bias_gen | 1.113 | 1.114 | 0.629 | 227.9 | 411.6 | 0.554 |
| fs_cold | 60.4 | PMOS source | 0.924 | 0.924 | 0.653 | 197.5 | 356.9 | 0.553 |

The figures are from `make -o size -o netlist op` on the committed sizes and netlists, whose bias_gen has plain replicas and no bypass capacitors, and every device placed in saturation keeps the margin. Under `taskset -c 6,7` the stage took 46 s on two cores.

The supply here is all that the bench draws from vdd, the 10 uA reference included, as the sizer counts it. With both outputs at rest, their common mode sits from 11 mV below to 16 mV above vcm (0.640 V) over the corners, against the 10 mV of the CMFB error row, which is measured over the differential output range and stays pending until the CMFB bench is built.

`make startup` ramps vdd from 0 in 1 us, with the reference applied throughout, at every locked corner of `signoff/boost_ota.limits.toml` and at fs_cold of `signoff/boost_ota.toml`. The same deck is first solved at DC with vdd at full supply, and that solution is the final value of every node. The corners run two at a time, each in its own folder under `build/startup/` with one ngspice thread, and the results are printed in the order of the corners.

Every bias voltage is timed from the end of the ramp to the last time that it comes within 1% of its final value. The bias voltages are every output of bias_gen, vcmfb, the master gate ibias and the PMOS master's gate (`xdut.xbias.pgate`), and the bench finds them in the netlist. A bias voltage fails when it settles more than 5 us after the ramp or is outside its band at the end of the 8 us run. It also fails when its final value or its whole waveform stays under 1 mV, because a bias that rests without current would otherwise pass at 0 V. The bench also fails unless 27 nodes (the outputs and inputs, the folding, cascode and booster nodes and every bias output) end within 1% of the DC solution at 8 us. A run that ngspice cannot finish, or one that prints or writes no value, stops the bench with exit status 2.

The bench ends with the slowest bias voltage of each corner, ranked by the time from the start of the ramp, so that nodes already settled when the ramp ends are still told apart. On the committed design every corner passes, and every bias voltage is within 1% of its final value before the ramp ends, so every time after the ramp is 0 (`make startup`).

| Corner | Slowest bias voltage | After the ramp (us) | From the start of the ramp (us) | Final value (V) |
|---|---|---|---|---|
| tt | bn_cas | 0 | 0.996 | 0.792 |
| ss_cold | bn_cas | 0 | 0.998 | 0.505 |
| ss_hot | bn_cas | 0 | 0.996 | 0.684 |
| ff_hot | bn_cas | 0 | 0.995 | 0.864 |
| ff_cold | bn_cas | 0 | 0.995 | 0.888 |
| sf_cold | bn_cas | 0 | 0.998 | 0.459 |
| fs_hot | bn_cas | 0 | 0.994 | 1.096 |
| fs_cold | bn_cas | 0 | 0.996 | 0.744 |

The stage took 84 s on two cores of an otherwise idle machine (`make startup` under `taskset -c 4,5`).

## Tests

The suite in `tests/` runs with `make unit`. `tests/second_simulation.test` compares the lookup with direct ngspice operating points and .noise runs of the same devices at the points in `tests/cases/gmid_points.txt`, at tt 27 C and ss -40 C, `tests/sizer.test` compares the budget, the pair's thermal noise and the hold switch with hand calculations and a direct run, `tests/sizer_boosters.test` checks each booster refusal just either side of its edge and runs the booster bench at tt as the second simulation of A_aux and w_aux, `tests/loop_bench.test` checks the crossing search in both sweep directions, the phase margin either side of 55 deg and the reading of the AC results, and compares the loop bench at tt with the servo run and beta with the capacitances of the operating point, `tests/step_bench.test` checks the settling measure on synthetic steps that leave the band 1 ns either side of 40 ns, settle 0.5 mV off the ideal value or keep their common mode 0.9 and 1.1 mV away, picks the slower of unequal steps in either order, and compares the static error at tt with 1/(beta A) of the loop bench, `tests/cmloop_bench.test` checks margins of 44 and 46 deg, the worst loop in either order and the opening of the loops in the netlist, `tests/noise_bench.test` checks the reading of the raw spectra, the grouping by class and the noise gain, and compares the pair's thermal part at tt with 4kT gamma / gm and the noise gain with 1/beta, and `tests/sizer_bench.test` checks the sizer bench's worst-class pick, its limit, its class finding and its reading of ngspice, and compares the NMOS cascodes' gm, gds and vdsat from the bench with the tables at the same operating point. `tests/startup_bench.test` times synthetic waveforms, written to `build/tests/startup/`, that come within 1% of their final value 4.95 and 5.05 us after the ramp, leave the band and come back 5.44 us after it, end outside it, never leave 0 V or end at 0 V, and it picks the slowest of unequal nodes in either order, refuses a missing, garbled or backward waveform file and one that lacks a bias voltage, checks the end values 0.9% and 1.1% from DC, finds the bias voltages in the netlist and runs two small decks at once. `tests/op_bench.test` checks the op bench's margin 1 mV either side of 50 mV, its least pick in either order, its refusal of a missing or garbled bias current and its notes on a hand-typed bias_gen with stacked replicas and bypass capacitors, which `netlist/make.tcl` must type alike, against judged devices of similar names, and it compares the bias ratio at tt with a hand sum of the bias currents in the sizes file. `tests/sizer.test` also checks the CMFB's sink floor 10 mV either side of 0.15 V. `tests/cases/make_cases.py` derives its layout cases from the built pair (rings with a slot of one 5 nm grid step, missing or untied dummies at either end, a floating dummy at each end of each row, a dummy tied to vss, storage order reversed, a mirrored copy, and unreadable files). A test that fails and stays in the suite as a known miss is listed in `tests/misses` with its reason, and the suite passes only when every failure is listed there.
