Design review
=============

The plan of ``boost_ota`` was reviewed before any design work by reviewers who saw only the requirements and the plan. Each finding below was shown with a failing case, and the plan was changed for every one. The last column names the test or run that covers the finding. Where that test does not exist yet, it says so and names the part, with its row in ``signoff/pending``, that will bring it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop bench's probe measures the loop gain beta A. With f_u near 120 MHz and beta = 0.5, T crosses unity near 60 MHz and sits 6 dB below A at DC, so the 80 MHz and 70 dB rows would fail on an amplifier that meets them.
     - high
     - Gain and f_u are read from A = v(outp,outn)/v(inp,inn) at the OTA's pins in the same AC run, and the phase margin from T. The bench prints beta at the crossover.
     - Built. The loop bench reads A at the pins and T by a double-injection probe (``signoff run``, every locked corner). ``loop-servo-second-simulation`` compares it at tt with an open-loop run with a DC servo (83.37 against 83.47 dB, 110.83 against 110.64 MHz). ``loop-beta-hand`` finds the printed beta 2.1% below Cs/(Cs + Cp + Cin) against its 2%, and is a listed miss.
   * - R2
     - At ss, -40 C, 1.3 V an lvt transmission gate passing 0.6 to 0.65 V has 116 to 321 kOhm*um. A 20 um gate with about 0.25 pF puts a pole at 40 to 100 MHz, next to the loop crossover.
     - high
     - The sizer sizes the S/H switches from the tables at that corner over the output range, keeps their pole at least five times beta w_u, and adds their capacitance to C_Leff and Cp. The loop bench holds the switches in their hold state.
     - Partly built. ``sizer/switch.tcl`` sizes the gates at ss, -40 C, 1.3 V over outputs from 0.35 to 0.9 V, and ``sizer-switch-second-simulation`` in ``tests/sizer.test`` finds the sizer's 2708 Ohm within 0.2% of a direct ngspice run of the same gate (``make unit``). The loop bench showed that the gate's far terminal on Cs loads the output too. With it counted, no width brings the pole to five times beta w_u at the weakest level at ss_cold (149 MHz, 2.7 times), and the loop bench keeps 73.0 deg of phase margin there. The step bench at ss_cold (``boost_ota:spec:settling*``) is not built yet.
   * - R3
     - With gm = 1.05 mS on each input device and the sinks at 166 uA, the sinks give about 70% of the noise power, and the input noise is 15.6 to 16.2 nV/rtHz at ss, 85 C against 15.
     - high
     - The pair's gm comes from the larger of the speed and noise needs at the worst corner, every device class's noise is predicted from the tables, and the sinks run at low gm/ID. The pair's layout tiles any even finger count of 5 um fingers, so 22 to 28 fingers give the 110 to 140 um per side that the sizer may ask for.
     - Partly built. ``tests/pair_pattern.test`` checks the common centroid at 22, 24 and 28 fingers. The sizer predicts the thermal and flicker noise of the pair, sinks and sources at every corner (13.6 nV/rtHz at fs_hot in ``make size``), and ``sizer-noise-hand`` checks the pair's part against 4kT gamma/gm. The noise bench meets the noise row at every locked corner on the schematic, worst 12.45 nV/rtHz at ff_hot (``signoff run``), where the sinks give 54% of the noise power.
   * - R4
     - For nfet_01v8_lvt at L = 0.5 um and 2 uA/um, gds/ID is 0.86, 0.49 and 0.23 /V at VDS = 0.15, 0.2 and 0.5 V. Interpolating between 0.2 and 0.5 V reads 30 to 48% high, so the sizer_gds row fails for the sinks.
     - high
     - VDS in 10 mV steps up to 0.4 V, VSB up to 0.7 V, log interpolation of gds, and every device read at its own solved VDS and VSB.
     - Partly built. ``tests/second_simulation.test`` compares the lookup with direct ngspice operating points at 18 off-grid points (worst ID -1.05%, gm -2.88%, gds -2.17%, in ``make unit``), and the sizer reads every device at its own VDS and VSB. The sizer_gds row (``boost_ota:spec:sizer_gds*``) is not built yet.
   * - R5
     - At 1.3 V each output can move from 0.35 to 0.9 V, whose middle is 0.625 V. With vcm = vdd/2 the symmetric swing is 1.0 Vpp, not 1.2 Vpp, and the 0.4 V step takes an output to 0.85 V, where the PMOS cascode's gds is 1.7 times its value at 0.5 V.
     - medium
     - The sizer states vcm at the middle of the output range, about vdd/2 - 0.05 V, and the benches apply it. The 1.6 Vpp stretch row is expected to stay unmet.
     - Partly built. The sizer puts vcm at 0.645 V, the middle of the narrowest output range of the locked corners, and predicts 0.81 to 1.38 Vpp of swing (``make size``). The swing bench (``boost_ota:spec:swing*``) is not built yet.
   * - R6
     - The folding node carries 185 to 220 fF, so the booster window is about 16 to 20 wide. A low-current booster gets a Cc near zero, so deleting it changes nothing, and deleting its sizes entry stops the netlist script, which is a crash and not a catch.
     - high
     - Cc is at least three times the parasitic load of each booster output. The sizer prints w_aux with Cc removed against w_p2 at every corner, cc_sensitivity includes scale 0, and the patch deletes the capacitor instances from netlist and layout. If settling still passes, the fault stays listed as a miss.
     - Not built yet. The pboost_cc_removed fault (``plan:fault:pboost_cc_removed``) and the cc_sensitivity bench at scale 0 (``plan:bench:cc_sensitivity``).
   * - R7
     - 0.5 um x 1.015 is off the 5 nm grid. The nearest lengths are 0.505 um (exactly 1%, which LVS may pass) and 0.510 um (2%).
     - medium
     - The fault draws the first grid step more than 1% longer than the sizer's cascode length, computed from the sizes file.
     - Not built yet. A test that the faulted length is on the grid and more than 1% longer, with the cascode_length fault (``plan:fault:cascode_length``).
   * - R8
     - Each ngspice start loads the models in about 3.9 s. One run per table is 180 runs and about 10 minutes on 2 cores, against a 6 minute stage.
     - medium
     - One ngspice run per device and corner, looping temperature, L and VSB inside. The budget was cut again with 12 minutes of slack, and every CI stage prints its wall time.
     - Built. ``.ci/run`` prints a ``stage NAME: N s`` line for every stage. The table stage took 291 s with two jobs on the development machine (``make tables JOBS=2``).
   * - R9
     - With A_VT of 10.9 mV*um (pfet_01v8_lvt) and 5.5 mV*um (nfet_01v8_lvt), the pair gives 2.5 mV, the sinks 3.2 mV and the PMOS sources 2.1 mV, about 4.6 mV in all against 2 mV. Five times the area would push the input capacitance past Cs.
     - medium
     - No design change. The sizer prints its estimate, the offset bench measures it, and the row stays printed as unmet with the best figure.
     - Partly built. The project's mismatch run gives A_VT of 8.1 to 9.4 mV um for pfet_01v8_lvt and 4.6 to 5.4 mV um for nfet_01v8_lvt (``make tables``, 100 samples at two lengths, seed 20261225), and the sizer estimates 2.86 to 2.96 mV of offset sigma with the larger constant of each device (``make size``). The offset row with 40 samples (``boost_ota:spec:offset*``) and 500 samples by make target (``plan:study:mc500``) are not built yet.

The first review also named one watch item that it did not show to fail: the p-booster output needs about 0.87 V at ss, -40 C, 1.3 V against a ceiling near 0.9 V. With the sizes of ``make size`` the sizer predicts 0.972 V for the NMOS cascode gate at ss_cold, above that ceiling, and 0.315 V for the PMOS cascode gate at sf_cold, which the n-booster's output must reach. Both levels go to the booster sizing (``plan:sizer:boosters``), which must either fit its output stages to them or move the folding node and the cascode widths.

Cases of the second review
--------------------------

A second reading of the plan raised three cases. Each was run as a short behavioural or device-level study in ``study/review2`` (``bash study/review2/run.sh``, about 40 s), and each held. None of the parts it concerns is built yet, so the rule that each case sets is written into the part's row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule
     - Status
   * - S1
     - A common-mode loop with 5 deg of margin rings behind a settled differential output. In ``cm_ringing`` the differential output settles in 27.05 ns either way, while the output common mode is still 11.7 mV off at 40 ns and needs 212.9 ns to come within 1 mV. With 1% load mismatch only 127 uV peak to peak (-44.6 dB) of the ringing reaches the differential output.
     - high
     - The step bench kicks the common mode at the hold edge and fails settling unless the output common mode is within 1 mV at 40 ns. The cmloop bench probes the CMFB and both boosters' common-mode loops at every corner and fails below 45 deg.
     - Built. The step bench reports settling past the limit when the output common mode is more than 1 mV from its final value at 40 ns, and it is at most 0.94 mV (ss_cold) on the adopted design. The case held in the circuit: the first CMFB left 6.6 to 37.9 mV at 40 ns. The cmloop bench gives at least 55.5 deg (CMFB loop, ff_cold) against the project's row ``cm_phase_margin`` (``signoff run``, ``doc/boost_ota.rst``).
   * - S2
     - A band centred on the output's own final value leaves out the static error. In ``static_band``, with 70 dB, 80 MHz and a doublet at 2 MHz 3.3% apart, settling passes at 35.9 ns on the own value but takes 108.6 ns on the ideal held value, and the output holds 0.614 mV (0.154%) short at 40 ns. The study also found that a doublet 10% apart leaves 1.05 mV at 40 ns, not 0.36 mV.
     - high
     - The step bench centres the 0.4 mV band on the value that the same S/H network holds with an ideal high-gain amplifier, so that finite gain counts in settling.
     - Built. The step bench centres its band on the value held with an ideal amplifier of 10^6 in the same network. ``step-settle-off-ideal`` checks that a step settling 0.5 mV off that value never settles. The bench's static error against the ideal run is not the finite-gain error 1/(beta A), and ``step-static-loop`` is a listed miss (``doc/boost_ota.rst``).
   * - S3
     - The PMOS half of the complementary CMFB followers has no headroom at 1.3 V. In ``follower_headroom`` at sf, -40 C a pfet_01v8_lvt follower at 1 uA/um leaves 59 mV for its current source with its gate at 0.6 V and is off above 0.61 V. An nfet_01v8_lvt follower leaves 2 to 107 mV at 0.6 V over five corners. In ``follower_sense`` the complementary network leaves 18.6 to 35.3 mV of output common-mode error at 0.4 V differential, and matched nfet_03v3_nvt followers at L = 0.9 um leave at most 0.63 mV.
     - high
     - The CMFB senses outp, outn and vcm with matched nfet_03v3_nvt followers only, and each follower's current source keeps at least 0.15 V for outputs from 0.35 to 0.9 V at 1.3 V and every corner. This is a change to the plan, reviewed below.
     - Built in the schematic. ``cmfb::check`` keeps each follower's sink at 0.15 V and its vdsat and margin at the 15 crossings at 1.3 V over the output range that the amplifier has (0.423 to 0.847 V in ``make size``). ``cmfb-floor-past`` and ``cmfb-floor-inside`` try the floor 10 mV either side.

Review of the native-follower CMFB
----------------------------------

The change of case S3 was given to one reviewer with the requirements and the plan only. The reviewer ran short device studies at 1.3 V, and its findings are below with what the project does about each. The sink headroom of the change held (at least 0.176 V at 1 uA/um at every corner, 26 mV of margin at fs, -40 C), as did the followers' linearity (under 0.9 mV of sensed error at 0.55 V differential), their loading (6.6 fF at W = 10 um) and their body effect (gain 0.83, shared with the reference follower).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - C1
     - Native followers pass the outputs almost unshifted (0.18 to 0.82 V over the corners, 0.38 to 0.57 V at vcm). An nfet_01v8_lvt error pair keeps 0.15 V on its tail only above 0.72 V of input at sf, -40 C, so the kept error amplifier's NMOS half draws 2.3 of 10 uA at 0.5 V.
     - high
     - The error amplifier takes PMOS inputs only, and a headroom row keeps the reference follower's output below vdd - 0.15 V - VSG at sf, -40 C, 1.3 V. The cmfb bench runs at that corner.
     - Replaced by B4. The sense pairs are native, and the check of the whole stack at every crossing stands in place of the PMOS-input rule. The cmfb bench is not built yet (``boost_ota:spec:cmfb_error*``).
   * - C2
     - The followers run at VGS from -0.02 to 0.27 V and VSB up to 0.82 V, outside a table that starts at VGS = 0 and stops at VSB = 0.7 V.
     - medium
     - The nfet_03v3_nvt tables are swept from VGS = -0.3 V and out to VSB = 0.9 V.
     - Fixed in ``design/devices.tcl``, built by ``make tables``.
   * - C3
     - Follower mismatch alone nearly fills the 10 mV cmfb_error row: with A_VT of about 8 mV um the sensed common mode has a sigma of 3.7 mV at W = 5 um and 3.1 mV at W = 10 um (L = 0.9 um, 40 samples).
     - medium
     - The followers get at least 20 um2 of gate each and a common-centroid placement with the reference in the middle, and the offset run prints the output common mode. The project's own mismatch run gives A_VT of 6.9 to 8.4 mV um for nfet_03v3_nvt (``make tables``, 100 samples at L = 0.5 and 0.905 um, seed 20261225).
     - Partly built. Each follower has 22.6 um2 of gate (5 fingers of 5 um, L = 0.905 um), and the sizer refuses less than 20 um2. The placement (``plan:layout:cmfb``) and the offset run (``boost_ota:spec:offset*``) are not built yet.
   * - C4
     - A 3.3 V native device needs thick-oxide diffusion and gate rules, an MV tap, and 0.825 um from MV diffusion to every low-voltage n-well. None of the leaf cells has these.
     - medium
     - A follower unit and an MV tap segment are drawn as leaf cells, the three followers share one HVI island clear of the pair's n-well ring, and full DRC runs on the CMFB as soon as it is drawn.
     - Not built yet (``plan:cell:follower_unit``, ``plan:cell:mv_tap_segment``, ``plan:layout:cmfb``).
   * - C5
     - L = 0.9 um is 8 nm below the end of the native models (0.9079999 um), so a 1% longer cascode-style fault or one grid step more leaves the models.
     - low
     - The lookup refuses a length outside a device's models and names the bins, and the nfet_03v3_nvt tables include L = 0.8 um so that the sizer has a length with margin.
     - Fixed in ``sizer/gmid.tcl``, tested in ``tests/gmid.test``.
   * - C6
     - The requirements ask that the native follower be evaluated, and the change settles it without a side-by-side record.
     - low
     - The native, pfet_01v8_lvt and nfet_01v8_lvt figures stand side by side in the headroom and sensing tables of ``study/review2``.
     - Already handled by the follower_headroom and follower_sense runs.

Review of the booster, bias and CMFB detail
-------------------------------------------

Before the boosters were designed, one more reviewer worked the booster, bias and CMFB detail of the plan through at its limits. Its five findings changed the booster window, the booster slew, the crossing checks and the CMFB sense stage. The review gave no severities, so the ones below are the project's.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Counting the cascode's Cgs as (1 + A_aux) Cgs at the folding node puts w_p2 near 43 MHz at ss, -40 C, 1.3 V, below beta f_u, so every sizing would be refused. Near w_p2 the booster's gain is far below one.
     - high
     - Cgs counts once at the folding node. The booster's load C_par is taken at w_aux, where the cascode's source follows its gate, so only the part of the gate swing left across Cgs counts.
     - ``booster-second-simulation-booster_p`` and ``-booster_n`` in ``tests/sizer_boosters.test``, and ``make booster`` at tt and the tightest corner. At tt booster_p reaches 197.7 MHz against the predicted 195.8 MHz, and booster_n 95.1 MHz against 96.3 MHz.
   * - B2
     - With w_aux at w_p2 the booster's local loop keeps 29 to 35 deg once the booster's own folding-node pole is counted, and the window still accepts it.
     - high
     - The local loop (the booster's two poles and the cascode's source pole) must keep 60 deg at every corner, predicted from its loop gain and printed in ``build/sizing/report.md``.
     - ``booster-margin-59``, ``booster-margin-61`` and ``booster-margin-hand``, and the bench's measured margin, which must also reach 60 deg (``bench-margin-past``). The committed sizing predicts 68.1 to 72.2 deg for booster_p and 76.2 to 78.4 deg for booster_n, and the bench measures 70.4 and 77.7 deg at tt against 70.1 and 77.1 deg predicted.
   * - B3
     - In the 0.4 V step booster_p must move a cascode gate by about 0.17 V at ss, -40 C, and nothing in the plan sized its current for it.
     - high
     - Each output current (the input device's for the fall, the load's for the rise) must be at least (Cc + C_par) times the travel over one main time constant at every corner. The travel is read from the tables at the worst crossing, with the starved cascode at 1% of its current: 243 mV at ss, 85 C, 1.3 V. The booster's recovery is added to the slew allowance and to the predicted settling.
     - ``booster-slew-down-*`` and ``booster-slew-up-*``, 1% either side of the bound. In the step bench the pair is never fully steered (0.09 ns at ff_cold only), and booster_p's outputs move 53 mV at ss_cold and 63 mV at fs_cold against the 239 mV that the sizer sizes for (``signoff run``).
   * - B4
     - An lvt NMOS sense stage has no tail voltage left at fs, -40 C, and an lvt PMOS one needs 1.35 V at sf, 85 C, behind native followers whose outputs run from 0.4 to 1.1 V.
     - high
     - The sense stage uses devices whose threshold tracks the followers, and the sizer checks the whole CMFB stack at every crossing at 1.3 V.
     - Built. Two nfet_03v3_nvt pairs sense the followers, and ``cmfb::check`` runs before the CMFB is sized and again with the boosters in place. The committed sizing is tightest at fs, -40 C, in the tail of pair 1, with the outputs at 0.435 V and 28 mV to spare (``make size``).
   * - B5
     - The NMOS cascode gate is highest at fs, -40 C, 1.3 V, which no locked corner holds.
     - medium
     - The sizer checks both output branches at all 45 crossings of process, temperature and supply, at the normal and at the doubled cascode current, and refuses the worst level that a branch cannot hold. fs_cold (fs, -40 C, 1.3 V) is a corner of ``signoff/boost_ota.toml``.
     - ``booster-level-past-*`` and ``booster-level-inside-*``, 10 mV either side of the tightest crossing. With the committed sizing the tightest crossing of booster_p is fs, 85 C, 1.3 V at twice the current (1.026 V, 21 mV to spare), and of booster_n fs, 85 C, 1.5 V (1.076 V, 48 mV to spare).

Review of the booster circuits
------------------------------

The plan leaves the boosters' circuit and their common-mode loops open. The circuit chosen for both is a folded cascode whose input pair shares its tail with a reference device of twice the input width, gate on the reference and drain on the far rail, so the common-mode loop runs through the booster's own signal path. This choice was given to one reviewer with the requirements and the plan only, before the netlists were final. The reviewer sized the boosters from the proposal's rules, ran them with diode-connected bias replicas in an S/H network without switches at all 45 crossings, and reported four faults. What it found to hold: the polarity of all four booster loops, the booster loops' stability (80 to 84 deg differential, 85 deg or more common mode), power-up from either rail at seven crossings, the 0.4 V step (the booster_p output moved 33 to 89 mV), the main gain (74.9 to 90.1 dB) and the upper window edge (15 times the crossover or more).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Each booster holds its input nodes only as well as its bias currents match, because no loop gain acts on their ratio. About 2 mV per 1% of fold current, and with diode replicas xp runs from 40 mV below to 29 mV above its reference over the crossings. At sf, 85 C, 1.3 V the main sink is then 5 mV short of saturation.
     - medium
     - The sizer predicts the input-node shift for 1% more fold, tail and load current at every corner and prints it (1.4 to 1.9 mV for booster_p, 1.2 to 1.6 mV for booster_n per 1% of fold current). The booster bench biases at the sizer's gate voltages and holds the inputs within 0.06 mV. The bias that keeps the ratios at every crossing, replicas at each current source's own drain voltage, is bias_gen's, and the sizer must solve the input nodes at every crossing with it in place.
     - ``booster-shift-second-simulation-*`` (booster_p moves -1.70 mV against -1.73 mV predicted at tt, booster_n 1.33 mV against 1.37 mV, in ``make unit``). bias_gen holds each current source's replica at the source's own drain voltage, and the sizer solves the input nodes with the currents that it delivers at every corner: up to 7.0 mV from the reference for booster_p (fs_hot) and 14.3 mV for booster_n (ss_cold). ``make booster`` runs each booster on bias_gen's voltages at tt and ss_hot and finds its input node within 0.26 mV of that prediction.
   * - P2
     - booster_n's source and cascode share vdd minus the PMOS cascode gate, 0.43 V at fs, 85 C, 1.5 V, which does not grow with vdd. In the reviewer's sizing both were short of saturation there.
     - medium
     - The crossing check holds both ends of each output branch, and the fold is checked at every process and temperature, with its node placed for the largest vdsat of them. The committed booster_n holds 1.076 V at fs, 85 C, 1.5 V with 48 mV to spare.
     - ``booster-level-*`` and ``booster-fold-*``, 10 mV either side of the tightest crossing.
   * - P3
     - Measured in place, the booster loop crosses over near 0.8 gm / (Cc + C_par), because the cascode follows with a gain below one. At fs, 85 C, 1.5 V with the MIM at its high corner the reviewer's booster loops crossed at 0.97 to 0.99 times beta f_u.
     - medium
     - gm_aux counts only the share of the input current that reaches the cascode, and the local loop's own crossover, with the cascode's follower gain in it, must be at least 1.2 times beta w_u at every corner with the corner's MIM value. The committed sizing gives 2.47 to 3.04 times for booster_p and 1.20 to 1.53 times for booster_n.
     - ``booster-loop-low-past`` and ``-inside``, and the bench's crossover within 10% of the sizer's (``bench-loop-past``). At tt the bench crosses at 156.4 MHz against 145.9 MHz predicted (booster_p) and 73.8 MHz against 72.7 MHz (booster_n).
   * - P4
     - With C_par taken as the whole gate capacitance of the main cascode, a 10 x 10 um MIM is less than three times C_par.
     - low
     - No change. C_par is taken at w_aux, where the cascode's source follows its gate (B1), and with that load the bench reaches the predicted w_aux within 2%. Against the whole gate capacitance Cc is 1.84 to 2.33 times C_par for booster_p and 2.12 to 3.21 times for booster_n, which is recorded here and not gated.
     - ``booster-cc-below`` and ``booster-cc-above`` on the definition used.

Review of the bias and CMFB circuits
------------------------------------

The plan fixes neither the bias nor the CMFB circuit. The circuits chosen, described in the section Bias and CMFB of the README, were given with their netlists to one reviewer with the requirements and the plan only, before the standing current of the CMFB was added. The reviewer ran the whole block at all 45 crossings of process, temperature and supply, with supply ramps, the common-mode loop gain, differential sweeps, noise at 1 MHz and 40 mismatch samples at tt. It reproduced the expected operating point at tt exactly. What it found to hold: bias_gen has no self-biased loop and no zero-current state, the common-mode loop has the right sign and 60 to 89 deg of phase margin at zero swing with its crossover at 20 to 38 MHz, a ramp settles at every crossing tried when outp returns to inn, and the bias and CMFB add no differential noise in a matched circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - R1
     - The output common mode sat 104 mV below to 74 mV above vcm over the crossings. The CMFB's loads and the mirror of A are short (L = 0.35 um) and in deep weak inversion, so the mirror's gain per finger ran from 1.03 to 4.85, and the pairs had to leave balance to supply the controlled current.
     - high
     - The diode that drives the controlled sinks takes a standing current from the bias master, plus the mirror of A and less the mirror of B. The balance point no longer depends on the mirror gain. Long loads were tried first and refused by the headroom check at sf, -40 C (79 to 132 mV short for L = 0.75 and 1 um).
     - Partly fixed. ``make op`` puts the output common mode 11 mV below to 16 mV above vcm at the locked corners with the outputs at rest, against 10 mV in the stretch row, which stays pending (``boost_ota:spec:cmfb_error*``).
   * - R2
     - The native pairs run in weak inversion and saturate within tens of millivolts. At 0.4 V differential the common mode moved by up to 192 mV, the CMFB's loop gain fell from 33 to 17 dB at tt, and at fs, 85 C, 1.3 V the open-loop gain at 0.4 V differential fell to about 18 dB.
     - high
     - Widen the sense range, with triode MOS degeneration of the pairs or a triode transistor network, and run the cmfb bench at every crossing.
     - Partly fixed. The finding held in the step bench: with 4-finger sense tails and loads, the CMFB's loop gain fell from 33.6 to 5.3 with the outputs 0.417 V apart, and the common mode missed at 7 of 8 corners. The sense tails and loads are now 24 fingers and four sink fingers are controlled, which meets the settling row at every corner (``doc/boost_ota.rst``, attempts 1 to 7). The sense range is not widened by degeneration, and the cmfb and swing benches (``boost_ota:spec:cmfb_error*``, ``boost_ota:spec:swing*``) are not built yet.
   * - R3
     - 40 mismatch samples at tt gave a common-mode sigma of 24 mV, of which 9 mV comes from the CMFB's own devices.
     - medium
     - More common-mode loop gain and larger loads and mirrors.
     - Not fixed. The offset bench (``boost_ota:spec:offset*``) is not built yet.
   * - R4
     - The main tail carries 117 to 168 uA over the crossings against 146 uA designed, because the feed mirrors are not cascoded and the vtail diode does not copy the tail's drain voltage.
     - medium
     - Cascode the feeds, or have the sizer use what the bias delivers.
     - The sizer reads every main and booster current from bias_gen at each corner, so its predictions carry the loss (60 uA a side at ss_cold in ``make size``, 60.1 uA in ``make op``). The feeds are not cascoded.
   * - R5
     - The cascode replica of the bn_fold branch is 42 mV short of saturation at fs, 85 C.
     - medium
     - Check the replicas' cascodes at every crossing, or raise their VSG.
     - The sizer solves each high-swing replica's cascode in whatever region it falls, and ``make op`` prints it with a note instead of judging it. No change to the circuit.
   * - R6
     - bias_gen draws 180 uA with the reference, 0.62 of the main branches, against about a tenth in the requirements.
     - medium
     - Scale the replicas down, or record the deviation.
     - Fixed. bias_gen draws 0.127 of the main current at tt (47.6 of 376.1 uA in ``make size``; 0.1267 at tt and 0.1218 to 0.1313 over the locked corners in ``make op``), and the sizer refuses a sizing above 0.13. Each replica is drawn of the stack heights whose spread over the corners fits its branch's bound (S1 of the stacked-bias review), and bias_gen has 265 fingers against the 295 of commit 4681604.
   * - R7
     - The proposal gave the mirror 19 fingers, the netlist 11.
     - low
     - None, the netlist is right.
     - The sizes file and the netlists are written from one sizing.
   * - R8
     - With outp returned to inp instead of inn, ramps latch to the rails.
     - low
     - State the polarity in the benches.
     - Every bench returns outp to inn through Cs (``benches/sizer.spice``, ``benches/startup.spice``), and ``make startup`` settles at ss_cold and ff_cold.
   * - R9
     - Each follower loads its output with about 26 fF before bootstrapping, which the sizer does not count.
     - low
     - Add it to the output parasitics.
     - Not fixed in this change.
   * - R10
     - The bias and CMFB reach the differential output only through mismatch.
     - low
     - A MOS capacitor on vsink, vsrc and vtail would guard against kickback.
     - Not added.
   * - R11
     - The followers shift from 175 mV down to 41 mV up, not the plan's 8 mV down to 0.23 V up, and the input pair's vss port is unused.
     - low
     - None needed for the stack, which still fits at 1.3 V.
     - The headroom check uses the followers' real shift from the tables.

The review did not run the S/H step, swing or offset benches, the common mode during the sampling phase or the step, mismatch away from tt, the passive corners, extraction or layout.

Review of the layout, bias and extraction plan
----------------------------------------------

Once the whole schematic met every binding row (commit 853e0af), the plan gained a layout section, a bias at a tenth of the main current and a CI budget with RC extraction. One reviewer read the requirements, the plan, the sizes and the netlists, worked the cases by hand and simulated nothing, and the plan was changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The benches find their device classes by exact net names and stop on an empty class. With RC extraction every terminal of the extracted input_pair sits on a piece such as dp__label3xt27, so the step, noise and sizer benches stop with no device in the class pair.
     - high
     - The class finder folds every NET__k onto NET and reads signoff's flat names, and the nets that a bench probes are labelled in the top cell.
     - Not built yet. It comes with the first extracted block after the pair (``boost_ota:spec:*`` rows' extracted items, ``plan:layout:boost_ota``).
   * - L2
     - A replica stacked k high lies outside the single-finger tables: its lower fingers hold a few millivolts, and a stack of k carries a different fraction of one finger for each device kind. Stacked 5 high without the sizer, the bias voltages moved by up to 40 mV at tt and 92 mV at fs_hot (bp_cas).
     - high
     - Each stacked form is swept as a table of its own, as drawn, and read at its outer finger's VDS and VSB.
     - Built. ``characterise/stacks.tcl`` sweeps the counts in ``design/devices.tcl`` (``make tables``), the sizer reads every stacked replica from them, and ``tests/stacks.test`` compares one stack of each kind with a direct ngspice operating point within 2% in current.
   * - L3
     - A bias at a tenth of the current was expected to slow the bias lines into the settling window: the hold edge kicks vtail through 4 to 18 fF, and at 2 uA it would settle in about 30 ns.
     - high, not borne out
     - The sizer predicts each line's residual at 40 ns and holds it under 0.1 mV, with a MOS bypass capacitor to the line's own rail where needed.
     - Measured. On a copy of commit 4681604 stacked 5 high every line but bp_cas moved less than 0.5 mV after the hold edge and ten bypass fingers changed nothing. The step bench prints every line's distance from its final value 40 ns after the hold edge beside the sizer's residual (``signoff run`` on the committed design: at most 0.189 mV on bc_sink at sf_cold, 0.022 mV on vtail at fs_hot, and under 0.01 mV on every other line at every corner). ``step-line-residual-sizer`` is a listed miss: the sizer's line model reads about 2.5 times high.
   * - L4
     - The 2-core run of commit 853e0af already took 179 s for the sizer and 343 s for the suite, and the plan adds a Cc table, three faults that re-run the block, 40 mismatch samples and RC extraction.
     - high
     - The budget is re-cut from the measured times, the Cc table runs by make target with a short form in CI, and each bench's time on an extracted netlist is measured on 2 cores from the first extracted booster on.
     - Partly built. ``.ci/run`` prints every stage's time. The extracted pair made the step deck 1.56 to 1.67 times slower with RC, and the benches' time on an extracted block is not measured yet (``plan:layout:booster_p``, ``plan:layout:booster_n``).
   * - L5
     - Sixteen pfet followers have their bodies on refn and twenty-four on bn_cas's node. A ring of vdd taps ties those wells to vdd, so LVS of bias_gen finds the bulks on the wrong net.
     - medium
     - ``guard_segment`` takes its tap's net as a parameter, and each source-tied group gets its own n-well and ring.
     - Not built yet (``plan:layout:bias_gen``, and the leaf cells of ``plan:cell:mirror_unit``).

Review of the stacked-bias change
---------------------------------

After a copy of the design with stacked bias replicas missed settling at 6 of 8 corners (L2, L3), the bias plan was changed to stacks read from their own tables and split into two repairs. One reviewer read the requirements, the changed plan and the two repairs, worked the cases by hand and simulated nothing, and the plan was changed for each finding. The names S1 to S5 below are this review's; the second review's cases of the same names are in their own section above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A count scales a branch by one factor at every corner, so it can centre a stack's spread over the corners but never remove it. Counts trimmed at ss_cold left the PMOS diode and follower lines 17 to 67 mV off at tt and fs_hot.
     - high
     - The sizer works out each branch's spread over the locked corners for each candidate height and takes the tallest height whose spread fits the bound, making up the rest of the cut with fewer copies.
     - Built. For each replica the sizer works out the spread of each stack height over the locked corners: a single stack of the height and a plain finger, each fed what it carries at the design corner with the biased device's gate voltage, and the range over the corners of that device's current on the stack's gate over its current on the finger's (``bias::height_spreads``; ``sizer-height-*``, one of them against ngspice at tt and ss_cold). A replica may use only the heights within its branch's bound, and the tallest of them caps it (``bias::choose_height``). The main lines are bound to 7.5%, the least share of a node's current that the output-node bound gave in the sizing of commit e64dd1e; a booster's tail, load and fold lines to what moves the booster's input by 10 mV, as a share of the branch's current at the booster's output node (10.6 to 59%). The PMOS diode replicas spread 6.8 to 8.6% at a height of 2 and 13.5 to 17.1% at 16, so vtail may use heights up to 2 and bp_tail up to 4; every other replica spreads at most 6.8% at any height. Among the feed counts, units and sets within the replica tolerance the sizer takes the one of least cost, fingers plus the feed current over 0.12 uA (``sizer-pick-*``), in place of the least current. On the committed design this gives 0.127 of the main current at tt with 265 fingers (``make size``), and ``make op``, ``make startup`` and ``make booster`` pass and ``signoff run`` meets every binding row on the schematic. Attempts, each ``make size`` on a copy of the sizer: (1) every replica kept to 7.5%, least current first: refused at 0.162, because the PMOS diodes then need whole plain fingers at their device's density and the feeds came only in whole master fingers; (2) the fewest fingers within the tolerance and no height bound: 351 fingers at 0.115, but ``make booster`` failed, booster_n's input at ss_cold 21.08 mV from its reference on the bias against the sizer's 22.09 mV; (3) as (2), with each booster's fold replica fed by a copy of the booster's own tail: 0.108 with 450 fingers, ``make booster``, ``make op`` and ``make startup`` passed and ``signoff run`` met every binding row on the schematic; (4) heights bound per branch, NMOS feeds of stacks of 2 to 4 master fingers, plain sinks, and the cost above at 0.2, 0.15 and 0.12 uA a finger: 0.141 with 235 fingers, 0.129 with 254 and 0.127 with 265, the last of which is committed. Without the fold copies, the cost at 0.2 uA was refused (a sink 47 mV past vdsat at fs_hot) and at 0.4 uA gave 0.139 with 266 fingers.
   * - S2
     - Each output node takes the source's, the tail's and the sink's errors together, so branches each within a per-branch bound add up to two or three times the error of one.
     - high
     - The sizer bounds the signed imbalance at each output node at every locked corner, and the operating-point bench prints each main device group's current against the sizing and the node imbalance, and fails past the same bound.
     - Built. ``sizer::check_imbalance`` refuses a sizing past its bound (``sizer-imbalance-*``), ``make op`` holds both outputs at vcm and fails past it (``op-imbalance-*``), and ``op-imbalance-kcl`` checks the held run's current against the sum of the source, pair and sink currents at tt. On the committed design the largest imbalance against its bound is 6.07 uA at ff_hot in ``make op``, against a bound of 7.34 uA (the largest, 7.20 uA at fs_cold, has a bound of 11.19 uA), and the sizer's is within 1.5 uA of the run at every corner.
   * - S3
     - m= on the bias stacks would join the inner nodes of every copy, which drawn stacks keep apart, so LVS of bias_gen would fail, and sign-off's extracted netlist has every finger as its own device anyway.
     - high
     - The netlist is written as drawn, with repeated instances, and the sizer prints bias_gen's finger count as drawn.
     - Built. ``netlist/make.tcl`` writes each stack finger by finger (``op-note-typed``), and the sizer prints the count (265 fingers on the committed design, in ``make size``, within the 295 of commit 4681604).
   * - S4
     - Stack tables at every height over the whole grid would cost about seven times the single-finger sweeps, against a stage budget of 6 minutes on 2 cores.
     - high
     - Only the heights that the targets list are swept, and only where a replica is read.
     - Built. The stack sweeps run along VDS = VGS for a diode and at the feed's own VDS (``characterise/stacks.tcl``). The table stage took 197 s with six jobs on the development machine (``make tables JOBS=6``); its time on 2 cores is in the CI log.
   * - S5
     - A start-up bench that times each bias voltage against the same deck's operating point passes a bias that rests at zero current, because that operating point is zero too.
     - medium
     - The targets are the voltages that the sizer solved, each bias branch's current must reach at least half its sized value, and one case starts from the zero-current state at full supply.
     - Built. ``make startup`` times each voltage against the sizer's, checks every branch's current at the end of the run, and runs from the zero-current state at ss_cold (``startup-*`` in ``tests/startup_bench.test``). On the committed design every run passes, the slowest line settles 0.41 us after the ramp (bc_sink, ss_cold), the zero-state run starts in 2.44 us (bp_tail), and every branch ends within 0.01 uA of its sized current.

Random fault draws
------------------

Mutants drawn at random from the layout scripts are built and checked like a planted fault. A mutant that every check passes is a gap, and the check that closes it is listed here.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Mutant
     - Caught before
     - Caught now
   * - The metal1 tie of the left dummy of row 2 to the n-well ring is removed in ``layout/input_pair.tcl``. The dummy floats with its gate, source and drain still joined, so LVS drops it as a shorted dummy.
     - Nothing. ``make layout``, ``make check`` and signoff's DRC and LVS of input_pair all passed.
     - ``layout/check_layout.py pair`` requires every end dummy to sit on the net of the n-well ring (vdd) and names the row and end. The planted fault ``dummy_floating`` and the cases ``dummy-floating-row*`` and ``dummy-on-vss`` in ``tests/layout_check.test`` cover it.
