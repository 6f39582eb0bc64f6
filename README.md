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
| `make check` | the guard ring and dummy check of the input pair, the tap piece check, and the symmetry of the pair's extracted wiring |
| `make tables` | gm/ID, noise and mismatch tables of every device in `build/tables/sky130/` |
| `make size` | `design/boost_ota.sizes`, `build/sizing/report.md` and `build/sizing/corners.tcl`, written by `sizer/size.tcl` |
| `make booster` | each booster alone on its cascodes at tt and at its tightest corner, against the sizer (`benches/booster.tcl`) |
| `make op` | VDS - Vdsat of every device of the block against the 50 mV saturation margin, the supply current, the current of bias_gen against the main current, each main device group's current against the sizing, and each output node's current imbalance against the sizer's bound, at every locked corner and at fs_cold (`benches/op.tcl`) |
| `make startup` | a supply ramp at every locked corner and at fs_cold, and one run from the zero-current state, two runs at once, with the start-up time of every bias voltage against the sizer's voltage, every bias branch's current against its sized current, and the end values against the DC solution (`benches/startup.tcl`) |
| `make plots` | gm/ID, gain and fT plots of every device in `build/plots/` |
| `make unit` | the tcltest suite, which ends with the line `N passed, N failed` |
| `make signoff` | `signoff run signoff/boost_ota.toml` on what was built |

Every step prints its wall time as a `stage NAME: N s` line.

## Input pair

The input pair is a pfet_01v8_lvt differential pair in two rows. Row 1 repeats ABBA and row 2 repeats BAAB, so the two devices share one centroid. The finger count per side must be a multiple of 4, so that each row is a palindrome and the whole cell, routing included, maps onto itself under a half turn about its centre with `dp` and `dn`, and `inp` and `inn`, exchanged. Row 2 and its routing are drawn as exactly that rotation of row 1, so every matched net sees the same wiring capacitance. Device A has its gate on `inp` and its drain on `dp`, and device B has its gate on `inn` and its drain on `dn`. Neighbouring fingers face source to source or drain to a drain of the same side, never a drain to another finger's source, and each facing pair of columns leaves by one metal1 stub. The tail bus lies nearest each row and the drain buses beyond it, so only drain stubs cross the tail. A tied-off dummy finger ends every row. An n+ guard ring in the n-well ties the well to `vdd`, and a p+ substrate ring outside it ties to `vss`.

| Port | Layer | Description |
|---|---|---|
| inp, inn | metal3, metal2 | gates |
| dp, dn | metal3 | drains |
| tail | metal3 | common source |
| vdd | metal1 | n-well ring, the body of both devices |
| vss | metal1 | substrate ring |

The finger is 5 um wide and 0.35 um long, on a 1.25 um pitch. The length and the finger count per side come from `design/boost_ota.sizes`, which the sizer writes. At 32 fingers per side (160 um) `make layout` draws the pair with its rings in 58.0 um by 28.8 um, and `signoff run signoff/boost_ota.toml` reports a bounding box of 1693.3 um2 (input_pair.area_um2), which includes the implants around the outer ring. The symmetric routing needs a third strap on each side and four gate buses, which the routing of commit 173dcb0 (1468.5 um2) did without.

| Leaf cell | File | Contents |
|---|---|---|
| pair_unit | `layout/cells/pair_unit.tcl` | one finger with its gate contact and metal1 source and drain columns |
| dummy_unit | `layout/cells/dummy_unit.tcl` | the same finger with gate, source and drain joined on metal1 |
| guard_segment_n, guard_segment_p | `layout/cells/guard_segment.tcl` | 2 um straight pieces of n+ tap in n-well and of p+ substrate tap |

A lone pair_unit or dummy_unit has an n-well without a tap, which Magic's full rules refuse, so both are checked inside input_pair.

## Layout check

Extraction cannot see a guard ring with a gap, nor a row that lost its end dummy, because LVS drops shorted dummies. `layout/check_layout.py pair` reads the built GDS with KLayout, extracts every p-channel device with its nets, and fails when a row does not end in a dummy at both sides (a dummy has gate, source and drain on one net), when an end dummy's net is not the net of the n-well ring (vdd), when the n+ taps do not form a closed ring around every device, or when the p+ taps do not form a closed ring around the n-well ring. `layout/check_layout.py segment` requires a tap piece to hold one net with its port label and no device. This stands in for LVS on the tap pieces, whose empty schematics signoff's LVS refuses. The check exits with 1 when it finds a fault and with 2 when it cannot read its input.

`layout/check_symmetry.py` reads the pair's extraction (`signoff extract signoff/boost_ota.toml input_pair`, which `make check` runs first) and compares the wiring capacitance of each net of one side with that of its twin: `dp` and `dn` against `tail`, `vdd` and `vss`, `inp` and `inn` against the same three, `dp` to `inp` against `dn` to `inn`, and `dp` to `inn` against `dn` to `inp`. A pair more than 2% apart fails, and so does a pair with one value missing. On the pair of 32 fingers a side every pair matches exactly, and the drain-to-tail wiring is 24.5 fF on each side, against 47.9 and 55.5 fF in the routing of commit 173dcb0. About 18.8 fF of the 24.5 fF lies between the fingers' own source and drain columns (0.589 fF a finger in Magic's extraction of one pair_unit).

Three planted faults in `tests/faults/` prove that the check sees what extraction cannot: `guard_ring_removed` leaves one segment out of the n-well ring, `dummy_removed` leaves out the left dummy of the first row, and `dummy_floating` removes the metal1 tie of the left dummy of the second row to the n-well ring, so that the dummy floats. `signoff run` applies each to a copy and requires `make check` to fail.

## Device tables

The sizer reads every device from gm/ID tables, which ngspice sweeps from the SKY130 models at the device's finger width. `make tables` runs one ngspice job for each device and corner, and one for the stacks of each device and corner, as many at once as there are cores, and writes gzipped tables to `build/tables/sky130/DEVICE/CORNER/`. A corner folder holds one DC table for every temperature, length and body bias (`dc_t27_l0.350_vsb0.0.txt.gz`) and one noise table at 1 MHz for every temperature, length and the body biases of the noise column below (`noise_t27_l0.350_vsb0.0.txt.gz`). A mismatch run of 100 samples at the shortest and longest table length writes A_VT of each device to `build/tables/sky130/DEVICE/avt.txt`. On the development machine the whole set took 291 s with two jobs at once (`make tables JOBS=2`) and takes 418 MB. Make runs it again when `characterise/` or `design/devices.tcl` changes.

| Device | Finger width | Table lengths | VSB of the DC tables | VSB of the noise tables |
|---|---|---|---|---|
| pfet_01v8_lvt | 5 um | 0.35, 0.5, 0.75, 1.0 um | 0, 0.2, 0.4, 0.7, 1.0, 1.2 V | 0, 0.4, 1.2 V |
| nfet_01v8_lvt | 4 um | 0.25, 0.5, 0.75, 1.0 um | 0, 0.2, 0.4, 0.7, 1.0 V | 0, 0.4, 1.0 V |
| nfet_03v3_nvt | 5 um | 0.5, 0.7, 0.8, 0.905 um | 0, 0.2, 0.4, 0.7, 0.9, 1.1 V | 0, 0.4, 1.1 V |

Every device is swept at the corners tt, ss, ff, sf and fs, at -40, 27 and 85 C, with VGS from 0 V (-0.5 V for nfet_03v3_nvt) to 1.5 V in 10 mV steps and VDS from 10 mV to 0.4 V in 10 mV steps and on to 1.5 V in 50 mV steps. The noise tables step VGS by 0.1 V and hold VDS of 0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.9 and 1.5 V. Voltages are magnitudes, so a p-channel device is described with positive values. The pfet tables go out to 1.2 V of body bias because the input pair's well is tied to vdd, and the native tables to 1.1 V because a CMFB follower on the highest output has its source about that far above vss. The models of nfet_03v3_nvt end just below L = 0.908 um, so its longest length on the 5 nm grid is 0.905 um.

Every finger of the tables and of the netlists carries the junctions of the drawn finger, which has 0.29 um of diffusion beyond each side of its gate and shares it with no other finger: ad = as = 0.29 W and pd = ps = 2 (W + 0.29 um), since the models have permod = 1 and count the edge along the gate. `junction` in `design/devices.tcl` is the one rule, and the pair's junctions in `netlist/input_pair.spice` equal those that `signoff extract` writes for the drawn pair (`tests/junction.test`). A 5 um pfet_01v8_lvt finger at tt, off, with 0.9 V across it, has 0.86 fF of drain capacitance with no junction, 1.74 fF with the half perimeter that the tables used before and 2.11 fF with the full one.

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
gm_cgg             10.31  Grad/s     gm/Cgg
ft                 1.641  GHz        transit frequency, gm/(2 pi Cgg)
cgg_w              1.124  fF/um      gate capacitance per width
cgs_w             0.5734  fF/um      gate-source capacitance per width
cgd_w            0.02022  fF/um      gate-drain capacitance per width
cdd_w             0.4761  fF/um      drain capacitance per width, with junction
vth               0.3361  V          threshold voltage
vdsat             0.1101  V          saturation voltage
thermal_w     1.3809e-25  A^2/Hz/um  thermal drain noise per width
flicker_w     8.5408e-26  A^2/Hz/um  flicker drain noise per width at 1 MHz
vn_thermal         32.07  nV/rtHz    thermal gate noise of 1 um of width
vn_flicker         25.22  nV/rtHz    flicker gate noise of 1 um of width at 1 MHz
avt                9.369  mV um      threshold mismatch constant A_VT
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
3. The main amplifier's widths follow from the gm/ID targets at the design corner (tt). The pair current is then scaled until the slowest corner meets the f_u target and the noisiest meets the noise target less the boosters' share (20% of its power), because the boosters are sized later. The noise counts the pair, sinks and sources, and each booster's input noise driving the conductance and capacitance of the nodes that it holds. Every device is read at its own VDS and VSB, the folding and cascode source nodes are placed so that the sinks and sources stay saturated at every corner, and vcm is put at the middle of the narrowest output range. Cp is chosen so that beta is 0.5 with the pair's gate and the open reset switch. Every width is rounded up to whole unit fingers (a multiple of 4 for the pair, so that the drawn pair is point-symmetric).
4. The CMFB is checked over the output range and sized, and the bias is designed for the main amplifier, as described under Bias and CMFB below. From here on, the bias sets the nodes and currents of every corner.
5. The boosters are sized on the main amplifier's predictions, as described under Boosters below, and the booster part of the bias is designed for them.
6. The figures are predicted again at every corner with both boosters and the bias in place, and the CMFB stack is checked again over the output range that the amplifier then has. A binding row that misses at any corner, a gain less than 3 dB over its row, a device that leaves saturation, a booster outside its window or its loop margin, slewing and booster recovery longer than the 5 ns allowance, an output node out of balance past its bound, or a bias that draws more than 0.13 of the tail and sources at tt stops the sizer with a message that names the row or booster, the corner and the figure, and no file is written.

The imbalance at an output node is the current left there with both outputs at vcm: what the PMOS source gives less what the sink takes beyond the pair's share, each from the bias voltage that sets it and the controlled sinks at the CMFB's gate there. Its bound at a corner is the common mode's allowed start at the hold edge times the CMFB's transconductance with the step held. The start may be 1 mV e^(40 ns / tau) with tau the corner's predicted common-mode time constant, no more than the 60 mV within which the sizer solves the CMFB's balance, and half of it is kept for what the imbalance does not cause (`sizer/targets.tcl` gives the reason, with the 24 mV start at ss_cold of commit 4681604 that ended 0.94 mV off at 40 ns with a time constant of about 12 ns). Every predicted time constant of the committed design is 3.8 to 7.9 ns, so every bound is 30 mV times that transconductance.

`design/boost_ota.sizes` holds the sizes, currents, node voltages and predicted gm and gds of every device class and booster, the switches, Cs, Cp and vcm, and the devices of the CMFB and bias_gen. It is committed, and CI fails when `make size` writes it differently. `build/sizing/report.md` lists the predicted figures at every corner beside their limits, with a table for each booster, and `build/sizing/corners.tcl` holds the biases and predictions of every corner for the booster bench. The effective load of equation 12 includes the cascodes' drains and the hold switch. The DC gain uses each booster's own gain at each corner. The phase margin is read where the loop gain crosses unity, with the boosted output impedance at that frequency (the booster doublet), the folding-node pole and the switch pole. The supply current adds the bias with its reference and the CMFB with the outputs at vcm, each solved at the corner. In the run behind the committed sizes (`make size`, 258 s), the worst corners predict 79.7 dB of gain (ff_hot), f_u of 96.1 MHz (ss_hot), 68.8 deg of phase margin (ss_cold), 27.8 ns of settling (ss_hot), 12.79 nV/rtHz at 1 MHz (ff_hot) and 0.968 mA from vdd (fs_hot).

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

The committed sizing gives booster_p 23.19 uA in each input device at the design corner and a 7.5 um square Cc (117.0 fF at tt), and booster_n 34.40 uA and a 15.0 um square Cc (459.0 fF). Over the corners the boosters predict 38.8 to 43.6 dB (booster_p) and 37.0 to 43.5 dB (booster_n), w_aux at 3.62 to 4.86 and 1.79 to 2.70 times beta w_u, 6.96 to 7.80 and 8.66 to 14.95 times below the upper edge, local loop crossovers at 2.73 and 1.33 times beta w_u at the least, and 67.6 and 71.4 deg of local loop margin at the least (`make size`).

### Booster bench

`make booster` runs `benches/booster.tcl`, which runs the decks `benches/booster_p.spice` and `benches/booster_n.spice` with ngspice at tt and at the corner where the booster's window is tightest. Each deck holds one booster with the main cascodes at their sized widths as its load, their drains on vcm, and the main sinks and pair (or the main PMOS sources) on the booster's input nodes, all biased at the sizer's gate voltages of that corner. A 1 MH inductor closes the booster's loop at DC and opens it for AC, so the operating point is the closed loop's and one AC run gives the booster's own gain and the local loop gain.

Each corner runs twice. On the gate voltages that bias_gen gives, the run fails when the DC gain, w_aux or the local loop's crossover differs from the sizer by more than 10%, when the local loop keeps less than 60 deg, or when the input common mode sits more than 1 mV from where the sizer puts it. The bias delivers slightly other currents than the booster was designed for, and the sizer moves the input nodes by the shift that those currents cause. On the gate voltages that give the booster its design currents, the run fails when the input common mode sits more than 5 mV from `ref`.

| Booster | Corner | DC gain | Predicted | w_aux (MHz) | Predicted | Loop crossover (MHz) | Predicted | Loop margin (deg) | Input common mode, design currents (mV) | Input common mode on the bias (mV) | Predicted |
|---|---|---|---|---|---|---|---|---|---|---|---|
| booster_p | tt | 127.3 | 128.2 | 246.6 | 247.3 | 195.0 | 184.1 | 70.1 | -0.08 | 5.65 | 5.90 |
| booster_p | ss_cold | 102.2 | 106.6 | 244.9 | 251.9 | 197.9 | 190.0 | 69.9 | -0.09 | 9.93 | 10.50 |
| booster_n | tt | 121.9 | 121.3 | 126.8 | 131.2 | 98.5 | 97.2 | 73.1 | -0.06 | 1.08 | 1.20 |
| booster_n | ss_cold | 146.0 | 146.5 | 118.7 | 124.5 | 91.8 | 92.6 | 74.4 | 0.02 | 6.00 | 6.33 |

The sizer's figures include 5 fF of wiring on each booster node, which the schematic bench does not have, so its predicted crossovers read a few percent low. Over all eight corners the sizer puts the input nodes up to 15.49 mV (booster_p, ff_cold) and 6.60 mV (booster_n, fs_cold) from their references, where the bias's current ratios differ most from the design. The bench's 1 mV on the bias is about 5% of the shift: with the PMOS master fed by a single finger booster_n missed it at ss_cold (24.44 mV predicted, 23.43 mV run, 1.00 mV apart as printed, in the CI run of commit 8c06fc9), and with its fold line fed from the NMOS master, as in commit e64dd1e, it kept 0.75 mV at 17.95 mV. Each booster's fold line is now fed by a copy of its own tail, which follows the tail and the load lines over the corners, and booster_n's largest shift fell from 17.95 to 6.60 mV.

The figures above are from `make booster` on the committed sizes (`tclsh benches/booster.tcl`, 4 s). The bench's main devices come from `netlist/main_devices.spice`, which `netlist/make.tcl` types from the sizes file as one cell for each class.

## Bias and CMFB

`bias_gen` makes every bias of the block from the 10 uA reference that is sunk at the `ibias` pin. An NMOS master diode (8 fingers, L = 1 um) takes the reference, and a PMOS master diode (2 fingers) is fed from it by four stacks of four master fingers. A single feed finger's drain follows vdd, and its current then moved by 16% over the locked corners against 6.5% for the stacks, which every NMOS branch fed through the PMOS master carried against the PMOS branches. Every branch is fed by a mirror of one master, an NMOS mirror for a branch of PMOS devices and a PMOS mirror for a branch of NMOS devices, so the bias has no self-biased loop and needs no start-up path. An NMOS feed finger may be a stack of 2 to 4 master fingers, which gives the PMOS branches finer steps of current; PMOS feeds are plain, and so is the sink of every cascode-gate branch. Two kinds of high-swing branch take their feed from another line instead: vsink's replica from a copy of a source on vsrc, so that the fixed sinks follow the sources, and each booster's fold replica (bp_fold, bn_fold) from a copy of that booster's own tail on its tail line, so that the fold follows the tail and the load. Fed from the other master, booster_n's fold line spread 14% over the corners against 34% and 39% on its tail and load lines in commit e64dd1e, and its input sat 17.2 mV from its reference at ss_cold in `make booster`; fed from its tail it sits 6.0 mV from it.

| Output | Kind | Sets |
|---|---|---|
| vtail, bp_tail, bn_tail, bp_load, bn_load | replica diode at the biased device's density | the main tail, the booster tails and loads |
| refp, vsink | cascode-gate branch and high-swing branch on the fixed sink fingers | booster_p's reference, which is the folding nodes' target, and the sink gates |
| refn, vsrc | the same on the PMOS sources | booster_n's reference (vdd minus the drop) and the source gates |
| bp_cas, bp_fold, bn_cas, bn_fold | the same on each booster's folds | each booster's cascode and fold gates |

A cascode-gate branch has a follower whose gate is on the current source's gate, so its source sits one follower VGS from the rail. The follower's size is chosen so that this node keeps the current source's vdsat and 50 mV at every process and temperature, which makes the node track vdsat. A diode-connected cascode replica on that node gives the cascode gate. The high-swing branch is a replica of the current source held at that node by a cascode replica on that gate, and its gate is the bias of the current source. For the main sinks and sources the node is itself the booster's reference. Each replica is drawn as plain fingers and stacks of unit fingers in series (L = 1 um for the diodes and high-swing replicas), read from the stack tables of `characterise/stacks.tcl`, and matched to whole feed fingers at the density of the device that it biases at the design corner. A replica may only use stack heights whose spread fits its branch's bound. For each replica the sizer works out how far each height moves the current that the replica sets against a plain finger's over the locked corners: a single stack of the height and a plain finger, each fed what it carries at the design corner with the biased device's gate voltage, and the range over the corners of the biased device's current on the stack's gate over its current on the finger's. The main lines (vtail, vsrc, vsink, bc_sink) are bound to 7.5%, the least share of a node's current that the output-node bound gave in commit e64dd1e; a booster's tail, load and fold lines to what moves that booster's input by 10 mV, the main nodes' guard, as a share of the branch's current at the booster's output node (14.2% for bp_tail, 42% for bp_load, 10.6% for bp_fold, and 13.8 to 59% for booster_n's). The PMOS diode stacks spread most, 6.8 to 8.6% at a height of 2 and up to 17.1% at 16, so vtail may use heights of 1 and 2 and bp_tail up to 4; the NMOS and high-swing stacks spread at most 6.8% at any height. Among the feed counts, units and stack sets within the replica tolerance the sizer takes the one of least cost: the fingers of the replica and its feed, and the feed current over 0.12 uA, the current that it spends to draw one finger less. `make size` prints each replica's spread by height, the tallest within its bound and the drawn set. The bias draws 46.7 uA with its reference at tt, 0.127 of the 368.1 uA in the tail and both sources, and the sizer refuses a sizing above 0.13. bias_gen has 286 fingers as `netlist/make.tcl` draws it, against 265 in commit 173dcb0, whose tables took half the junction perimeter, 295 in commit 4681604 and 443 in commit e64dd1e. The report `build/sizing/report.md` lists every bias voltage and branch current at every corner, the current that each line sets in its device against the sizing, and the imbalance at each output node.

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

At tt on the schematic (`signoff run signoff/boost_ota.toml`), the worst gm is 0.80% off (booster_n's input devices) and the worst gds 2.25% (booster_p's folds). Every other class is within 1.9%.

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
| dc_gain | 77.91 dB | ff_hot | 79.2 dB |
| unity_gain_frequency | 98.82 MHz | ff_hot | 100.6 MHz |
| phase_margin | 73.40 deg | ss_cold | 68.7 deg |
| settling | 27.73 ns | ss_hot | 27.0 ns |
| input_noise | 12.32 nV/rtHz | ff_hot | 12.50 nV/rtHz |
| supply_current | 0.971 mA | fs_hot | 0.966 mA, with the reference |
| cm_phase_margin | 58.18 deg | ff_cold | |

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

`make op` solves the same hold-phase deck at every locked corner of `signoff/boost_ota.limits.toml` and at fs_cold of `signoff/boost_ota.toml`, and prints VDS - Vdsat of every device, one line for each group of identical devices on the same nets. It fails when a device that the sizer places in saturation keeps less than the sizer's `saturation_margin` (50 mV, read from `sizer/targets.tcl`) at any corner, and it names the corner, the device and its VDS - Vdsat. It also prints the supply current beside the sizer's prediction, and the output common mode. Like `make booster` and `make startup`, it re-runs the sizer only when the sizer, the limits or the tables changed, and the netlist writer only when the sizes changed.

The devices below are printed with a note and not judged, because the sizer does not place them in saturation. Each is found by its instance name and nets together with its entry in the sizes file, so a main device with a similar name is still judged. A stack is judged by its outer finger, whose drain is the stack's drain.

| Note | Devices |
|---|---|
| diode | every device with its drain on its gate, which the sizer reads at VDS = VGS, the outer finger of a stacked diode included |
| high-swing cascode | the cascode replica of a high-swing bias branch, which the sizer solves in whatever region it falls |
| high-swing replica stack | the outer finger of a stacked high-swing replica, which the sizer reads from its own table at the node |
| stack inner finger | fingers S1, S2 and so on of stack j of a stacked class (`X<TAG><j>_S<i>`), the PMOS master's feed included, whose drain is the node `<tag><j>_<i-1>` of the finger above. The outer finger S0 is judged. |
| degeneration, in triode | the CMFB's fingers in series between a sense pair's sources, gate on vdd |
| bypass capacitor | `XCAP<LINE><i>` in bias_gen, for a line that the sizes list under `bypass`, with its gate on the line and its drain, source and body on the line's rail |

The bench also measures the current of bias_gen. Its own copy of the cells puts a 0 V source between vdd and the vdd port of bias_gen, and the 10 uA reference that the bench sinks at ibias is added to the current of that source. The main current is the drain current of the tail and of both PMOS sources in the operating point. Each corner prints both currents and their ratio, which is reported here and gated by the sizer at the design corner. A run that prints no bias current, or a garbled one, stops the bench with exit status 2.

Each corner then prints the current of every main device group (the tail, each side's pair, source and sinks, and the CMFB's controlled sinks) beside the sizer's, and runs the deck a second time with both outputs held at vcm by 0 V sources. The current into each source is that output node's imbalance: what the PMOS source gives less what the sink takes beyond the pair's share, positive where the sources give more. The bench fails when either node is out of balance by more than the sizer's bound at that corner, and stops with exit status 2 when the sizer's corner file lacks an imbalance or a bound. `op-imbalance-kcl` in `tests/op_bench.test` checks at tt that each held source's current equals the source, pair and sink currents of the same run by Kirchhoff's current law.

| Corner | Least VDS - Vdsat (mV) | Device | Supply (mA) | Predicted (mA) | Output common mode (V) | Bias (uA) | Main (uA) | Ratio | Imbalance (uA) | Sizer's (uA) | Bound (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 70.5 | booster_p fold | 0.849 | 0.848 | 0.628 | 47.60 | 375.6 | 0.1267 | -0.71 | -0.41 | 10.73 |
| ss_cold | 62.9 | booster_p fold | 0.727 | 0.739 | 0.630 | 44.12 | 338.5 | 0.1303 | +0.10 | +0.31 | 8.88 |
| ss_hot | 64.5 | fixed sink | 0.820 | 0.822 | 0.615 | 47.36 | 365.2 | 0.1297 | -4.29 | -4.41 | 7.01 |
| ff_hot | 66.5 | fixed sink | 0.916 | 0.910 | 0.610 | 49.33 | 388.6 | 0.1269 | -6.07 | -5.44 | 7.34 |
| ff_cold | 76.6 | booster_p fold | 0.886 | 0.881 | 0.638 | 47.76 | 392.0 | 0.1218 | +5.40 | +5.95 | 14.67 |
| sf_cold | 61.7 | booster_p fold | 0.737 | 0.749 | 0.621 | 44.34 | 337.6 | 0.1313 | -3.62 | -3.34 | 8.69 |
| fs_hot | 56.2 | bn_fold replica, outer finger | 0.981 | 0.966 | 0.614 | 50.47 | 405.1 | 0.1246 | -7.10 | -5.60 | 11.34 |
| fs_cold | 70.9 | booster_p fold | 0.800 | 0.804 | 0.644 | 46.01 | 366.3 | 0.1256 | +7.20 | +7.26 | 11.19 |

The figures are from `tclsh benches/op.tcl` on the committed sizes and netlists, and every device placed in saturation keeps the margin. Both outputs of a corner are out of balance alike, because the circuit is symmetric. The sizer's imbalance is within 1.5 uA of the run at every corner, and the largest against its bound is 6.07 uA at ff_hot, 83% of its 7.34 uA. The ratio is gated by the sizer at tt, where it is 0.1267; at ss_cold and sf_cold, where the main branches draw least, it is 0.1303 and 0.1313.

The supply here is all that the bench draws from vdd, the 10 uA reference included, as the sizer counts it. With both outputs at rest their common mode sits from 20 mV below to 14 mV above vcm (0.630 V) over the corners, against the 10 mV of the CMFB error row, which is measured over the differential output range and stays pending until the CMFB bench is built.

`make startup` ramps vdd from 0 in 1 us, with the reference applied throughout, at every locked corner of `signoff/boost_ota.limits.toml` and at fs_cold of `signoff/boost_ota.toml`, for 10 us. The same deck is first solved at DC with vdd at full supply, and that solution is the final value of every node that the sizer does not solve. One more run starts at ss_cold, the slowest corner to start, from the zero-current state at full supply: every NMOS bias line and the master's gate at 0 V and every PMOS line and the PMOS master's gate at vdd, by an .ic line and uic (`benches/startup_zero.spice`). The runs go two at a time, each in its own folder under `build/startup/` with one ngspice thread, and the results are printed in the order of the corners.

Every bias voltage is timed from the end of the ramp (from 0 in the zero-state run) to the last time that it comes within 1% of its target. The bias voltages are every output of bias_gen, vcmfb, the master gate ibias and the PMOS master's gate (`xdut.xbias.pgate`), and the bench finds them in the netlist. Their targets are the voltages that the sizer solved at that corner, because a bias that rests at zero current would settle at once on its own operating point; vcmfb, which the sizer does not solve, is held to the deck's DC value. A bias voltage fails when it settles more than 8 us after the ramp or is outside its band at the end of the run. It also fails when its target or its whole waveform stays under 1 mV. At the end of each run every bias branch must carry at least half of its sized current, read from the fingers that carry it (the feed of a diode or high-swing branch, the sink of a cascode-gate branch, the PMOS master's feed, each the outer finger of a stack). The bench also fails unless 27 nodes (the outputs and inputs, the folding, cascode and booster nodes and every bias output) end within 1% of the DC solution at 10 us. A run that ngspice cannot finish, or one that prints or writes no value, stops the bench with exit status 2.

The bench ends with the slowest bias voltage of each run, ranked by the time from the start of the ramp, so that nodes already settled when the ramp ends are still told apart. On the committed design every run passes, and every branch ends within 0.01 uA of its sized current (`tclsh benches/startup.tcl`).

| Run | Slowest bias voltage | After the ramp (us) | From the start (us) | Target (V) |
|---|---|---|---|---|
| tt | bc_sink | 0.178 | 1.178 | 0.4848 |
| ss_cold | bc_sink | 0.412 | 1.412 | 0.5479 |
| ss_hot | bc_sink | 0.232 | 1.232 | 0.4694 |
| ff_hot | bc_sink | 0.053 | 1.053 | 0.4284 |
| ff_cold | bc_sink | 0.143 | 1.143 | 0.5100 |
| sf_cold | bc_sink | 0.391 | 1.391 | 0.4950 |
| fs_hot | bc_sink | 0.028 | 1.028 | 0.4857 |
| fs_cold | bc_sink | 0.233 | 1.233 | 0.5599 |
| zero state, ss_cold | bp_tail | 2.436 | 2.436 | 0.5390 |

The stage prints its time as `stage startup` in the CI log, on two cores.

## Tests

The suite in `tests/` runs with `make unit`. `tests/second_simulation.test` compares the lookup with direct ngspice operating points and .noise runs of the same devices at the points in `tests/cases/gmid_points.txt`, at tt 27 C and ss -40 C, `tests/sizer.test` compares the budget, the pair's thermal noise and the hold switch with hand calculations and a direct run, `tests/sizer_boosters.test` checks each booster refusal just either side of its edge and runs the booster bench at tt as the second simulation of A_aux and w_aux, `tests/loop_bench.test` checks the crossing search in both sweep directions, the phase margin either side of 55 deg and the reading of the AC results, and compares the loop bench at tt with the servo run and beta with the capacitances of the operating point, `tests/step_bench.test` checks the settling measure on synthetic steps that leave the band 1 ns either side of 40 ns, settle 0.5 mV off the ideal value or keep their common mode 0.9 and 1.1 mV away, picks the slower of unequal steps in either order, and compares the static error at tt with 1/(beta A) of the loop bench, `tests/cmloop_bench.test` checks margins of 44 and 46 deg, the worst loop in either order and the opening of the loops in the netlist, `tests/noise_bench.test` checks the reading of the raw spectra, the grouping by class and the noise gain, and compares the pair's thermal part at tt with 4kT gamma / gm and the noise gain with 1/beta, and `tests/sizer_bench.test` checks the sizer bench's worst-class pick, its limit, its class finding and its reading of ngspice, and compares the NMOS cascodes' gm, gds and vdsat from the bench with the tables at the same operating point. `tests/startup_bench.test` times synthetic waveforms, written to `build/tests/startup/`, that come within 1% of their target 7.95 and 8.05 us after the ramp (and after 0 us from the zero-current state), leave the band and come back 8.44 us after it, end outside it, never leave 0 V, end at 0 V or settle at 0 V against a sizer's target of 0.6 V, checks branch currents at 49% and 51% of their sized value in either order, a branch missing or garbled, the sum of a branch's counted fingers and the zero-current initial conditions, and it picks the slowest of unequal nodes in either order, refuses a missing, garbled or backward waveform file and one that lacks a bias voltage, checks the end values 0.9% and 1.1% from DC, finds the bias voltages in the netlist and runs two small decks at once. `tests/op_bench.test` checks the op bench's margin 1 mV either side of 50 mV, an output-node imbalance 1% either side of its bound with the sources high at one node and the sinks high at the other, a garbled bound or imbalance, the PMOS master's stacked feed, its least pick in either order, its refusal of a missing or garbled bias current and its notes on a hand-typed bias_gen with stacked replicas and bypass capacitors, which `netlist/make.tcl` must type alike, against judged devices of similar names, and it compares the bias ratio at tt with a hand sum of the bias currents in the sizes file and each held output's current at tt with the sum of the source, pair and sink currents of the same run. `tests/sizer.test` also checks the CMFB's sink floor 10 mV either side of 0.15 V, the output-node imbalance 1% either side of its bound with the sources or the sinks high at either of two corners, a missing or garbled imbalance, and the common mode's start limit against 1 mV e^(40/12) / 2 = 14.02 mV by hand, held to half the CMFB's balance reach at a short time constant. It checks the height choice with a taller height 0.1% past the bound and a shorter one 0.1% inside in either order, both inside, a height past the bound below the tallest, none inside and garbled spreads, a branch's own bound against the main lines' share, and the replica pick with a cheaper replica 0.01% past the tolerance against a dearer one inside in either order, both inside, none inside and garbled rows; and it compares the spread of a stack of 4 under booster_n's tail at tt and ss_cold with an ngspice run of the same stack, plain finger and tail fingers. `tests/op_bench.test` also checks that a branch's feed is typed as a stack of its unit, a copy's feed as the copy's stacks, and a sink as plain fingers. `tests/junction.test` compares the pair's ad, as, pd and ps in `netlist/input_pair.spice` with those that `signoff extract` writes for the built pair, within 1%, and the tables' drain capacitance of one finger with a direct AC run at three biases, within 5%. `tests/symmetry.test` runs the symmetry check on netlists with a matched pair 2.1% and 1.9% apart, either side the larger, for the drains and for the gates, on a pair absent on both sides or on one, a netlist without dn, a garbled, negative or short capacitor line and a missing file, and on the built pair's extraction. `tests/pair_pattern.test` refuses a pair of 23 or 22 fingers a side, and `tests/sizer.test` rounds widths to whole fingers and the pair to a multiple of 4. `tests/cases/make_cases.py` derives its layout cases from the built pair (rings with a slot of one 5 nm grid step, missing or untied dummies at either end, a floating dummy at each end of each row, a dummy tied to vss, storage order reversed, a mirrored copy, and unreadable files). A test that fails and stays in the suite as a known miss is listed in `tests/misses` with its reason, and the suite passes only when every failure is listed there.
