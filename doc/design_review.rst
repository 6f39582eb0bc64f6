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
     - Not built yet. The loop bench (``boost_ota:spec:dc_gain*``) brings the comparison with an open-loop AC run with a DC servo at tt (0.5 dB, 5% on f_u) and the printed beta against Cs/(Cs + Cp + Cin).
   * - R2
     - At ss, -40 C, 1.3 V an lvt transmission gate passing 0.6 to 0.65 V has 116 to 321 kOhm*um. A 20 um gate with about 0.25 pF puts a pole at 40 to 100 MHz, next to the loop crossover.
     - high
     - The sizer sizes the S/H switches from the tables at that corner over the output range, keeps their pole at least five times beta w_u, and adds their capacitance to C_Leff and Cp. The loop bench holds the switches in their hold state.
     - Not built yet. The sizer's switch test (``plan:sizer:budget``) and the step bench at ss_cold (``boost_ota:spec:settling*``).
   * - R3
     - With gm = 1.05 mS on each input device and the sinks at 166 uA, the sinks give about 70% of the noise power, and the input noise is 15.6 to 16.2 nV/rtHz at ss, 85 C against 15.
     - high
     - The pair's gm comes from the larger of the speed and noise needs at the worst corner, every device class's noise is predicted from the tables, and the sinks run at low gm/ID. The pair's layout tiles any even finger count of 5 um fingers, so 22 to 28 fingers give the 110 to 140 um per side that the sizer may ask for.
     - Partly built. ``tests/pair_pattern.test`` checks the common centroid at 22, 24 and 28 fingers. The noise row at every corner (``boost_ota:spec:input_noise*``) and the sizer's noise prediction (``plan:sizer:main_ota``) are not built yet.
   * - R4
     - For nfet_01v8_lvt at L = 0.5 um and 2 uA/um, gds/ID is 0.86, 0.49 and 0.23 /V at VDS = 0.15, 0.2 and 0.5 V. Interpolating between 0.2 and 0.5 V reads 30 to 48% high, so the sizer_gds row fails for the sinks.
     - high
     - VDS in 10 mV steps up to 0.4 V, VSB up to 0.7 V, log interpolation of gds, and every device read at its own solved VDS and VSB.
     - Not built yet. The lookup's test against a direct ngspice operating point at off-grid points (``plan:sizer:gmid_tables``) and the sizer_gds row (``boost_ota:spec:sizer_gds*``).
   * - R5
     - At 1.3 V each output can move from 0.35 to 0.9 V, whose middle is 0.625 V. With vcm = vdd/2 the symmetric swing is 1.0 Vpp, not 1.2 Vpp, and the 0.4 V step takes an output to 0.85 V, where the PMOS cascode's gds is 1.7 times its value at 0.5 V.
     - medium
     - The sizer states vcm at the middle of the output range, about vdd/2 - 0.05 V, and the benches apply it. The 1.6 Vpp stretch row is expected to stay unmet.
     - Not built yet. The swing bench (``boost_ota:spec:swing*``) prints the range bounds beside the sizer's prediction (``plan:sizer:main_ota``).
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
     - Partly built. ``.ci/run`` prints a ``stage NAME: N s`` line for setup, layout, netlist, check, unit and signoff. The table stage comes with ``plan:sizer:gmid_tables``.
   * - R9
     - With A_VT of 10.9 mV*um (pfet_01v8_lvt) and 5.5 mV*um (nfet_01v8_lvt), the pair gives 2.5 mV, the sinks 3.2 mV and the PMOS sources 2.1 mV, about 4.6 mV in all against 2 mV. Five times the area would push the input capacitance past Cs.
     - medium
     - No design change. The sizer prints its estimate, the offset bench measures it, and the row stays printed as unmet with the best figure.
     - Not built yet. The offset row with 40 samples (``boost_ota:spec:offset*``) and 500 samples by make target (``plan:study:mc500``), beside the sizer's estimate (``plan:sizer:main_ota``).

The first review also named one watch item that it did not show to fail: the p-booster output needs about 0.87 V at ss, -40 C, 1.3 V against a ceiling near 0.9 V.
