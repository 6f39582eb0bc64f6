boost_ota on the schematic
==========================

``boost_ota`` is measured in the hold phase of the flip-around S/H that it drives. The network is ``benches/hold_network.spice``: Cs = 0.5 pF per side from the sizes file, Cp so that beta is 0.5 with the pair's gate and the open reset gates at tt, 1 pF on each output, and the sized transmission gates held on between each output and its Cs. vcm is the sizer's 0.640 V and the 10 uA reference comes from an ideal source outside the block. The first section gives the figures of the design in ``design/boost_ota.sizes``. Every figure in the sections after it comes from ``signoff run signoff/boost_ota.toml`` on the schematic of the design of commit 853e0af, which commit 4681604 kept, with the predictions of ``make size`` on the same sizes, unless a section names another run. That design had plain bias replicas drawing 0.557 of the main current at tt, and vcm at 0.640 V.

The design with junctions as drawn
----------------------------------

Every finger of the tables and of the netlists now carries the junctions of the drawn finger, the full perimeter of 0.29 um of diffusion on each side of its gate (pd = ps = 10.58 um for a 5 um finger), and the input pair carries them too. The tables before took half that perimeter and the pair none. A 5 um pfet_01v8_lvt finger at tt, off, with 0.9 V across it, has 0.86 fF of drain capacitance with no junction, 1.74 fF with the old perimeter and 2.11 fF with the full one, and the tables agree with a direct AC run within 0.1% (``tests/junction.test``). The sizer was run again on the new tables. The pair keeps 32 fingers a side at L = 0.35 um and 91.5 uA a side, against 95.5 uA, and bias_gen has 286 fingers and draws 0.127 of the main current at tt (46.7 uA against 368.1 uA). vcm stays at 0.630 V.

The pair was routed again so that its two sides are the same under a half turn. In its extraction every matched pair of wiring capacitances is equal, and each drain sees 24.5 fF of wiring to the tail, against 47.9 fF (dp) and 55.5 fF (dn) before. The figures of the block are of the schematic, which does not hold this wiring yet.

.. list-table:: Figures on the schematic (``signoff run signoff/boost_ota.toml`` on four cores of the development machine, SIGNOFF OPEN, every binding row met on the schematic)
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - f_u (MHz)
     - Phase margin (deg)
     - Settling (ns)
     - Noise (nV/rtHz)
     - Supply (mA)
     - Common-mode loop margin (deg)
     - Common mode at 40 ns (mV)
   * - tt
     - 84.383
     - 110.68
     - 86.445
     - 23.82
     - 10.7697
     - 0.81577
     - 60.621
     - 0.067
   * - ss_cold
     - 85.973
     - 150.65
     - 71.311
     - 20.33
     - 9.0255
     - 0.706
     - 63.809
     - 0.052
   * - ss_hot
     - 81.466
     - 98.054
     - 85.338
     - 29.44
     - 12.4687
     - 0.79179
     - 69.863
     - 0.255
   * - ff_hot
     - 77.81
     - 94.321
     - 86.335
     - 28.21
     - 12.7749
     - 0.88003
     - 71.573
     - 0.396
   * - ff_cold
     - 86.789
     - 139.2
     - 87.083
     - 19.45
     - 8.5229
     - 0.84679
     - 50.643
     - 0.039
   * - sf_cold
     - 86.233
     - 137.86
     - 84.095
     - 17.99
     - 9.0447
     - 0.71626
     - 64.653
     - 0.039
   * - fs_hot
     - 79.686
     - 94.627
     - 86.437
     - 26.29
     - 12.6089
     - 0.93536
     - 61.644
     - 0.071
   * - fs_cold
     - 83.156
     - 119.98
     - 85.713
     - 23.1
     - 8.9365
     - 0.76976
     - 59.639
     - 0.082

sizer_gm is 0.91% and sizer_gds 3.67% at tt. The figure of merit f_u C_L / P at tt is 110.68 MHz x 1 pF / (0.816 mA x 1.4 V) = 96.9 MHz pF/mW, against 99.3 before. ``make op`` measures bias_gen at 46.7 uA with its reference and the tail and sources at 367.6 uA (0.1271) at tt.

The tables below set the design of commit 173dcb0 (its CI run on a clean clone, ``make size`` and ``signoff run`` on two cores) beside this one (``tclsh sizer/size.tcl`` and the ``signoff run`` above). The worst corner of each row is the one where this design is worst. Every binding row is still met. The extra junction lowers w_p2 by 9%, and f_u at tt falls by 5% with 4% less pair current, which costs 0.8 to 2.0 ns of settling. The CMFB loop loses 3.8 to 7.5 deg of margin at the corners, at about the same crossing (58.75 MHz at ff_cold against 56.33 MHz), so the extra junction moves one of that loop's higher poles down. The sizer does not predict this margin.

.. list-table:: The sizer's predictions before and after
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - Worst before
     - Worst after
   * - w_p2 / 2 pi (MHz), least at ss_hot
     - 1835
     - 1672
     - 1486
     - 1347
   * - booster_p w_aux / beta w_u, least at ss_cold
     - 4.24
     - 4.22
     - 3.62
     - 3.49
   * - booster_p w_p2 / w_aux, least at ff_hot
     - 7.42
     - 7.17
     - 6.96
     - 6.77
   * - booster_n w_aux / beta w_u, least at ss_cold
     - 2.25
     - 2.37
     - 1.79
     - 1.84
   * - booster_n w_p2 / w_aux, least at ff_hot
     - 11.08
     - 10.54
     - 8.66
     - 8.53
   * - f_u (MHz), least at ff_hot
     - 116.7
     - 110.4
     - 100.6
     - 95.7
   * - phase margin (deg), least at ss_cold
     - 87.0
     - 87.0
     - 68.7
     - 68.4
   * - settling (ns), most at ss_hot
     - 22.9
     - 24.0
     - 27.0
     - 28.0

.. list-table:: The loop and step benches before and after
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - Worst before
     - Worst after
   * - f_u (MHz), least at ff_hot
     - 116.63
     - 110.68
     - 98.816
     - 94.321
   * - phase margin (deg), least at ss_cold
     - 86.454
     - 86.445
     - 73.397
     - 71.311
   * - DC gain (dB), least at ff_hot
     - 84.526
     - 84.383
     - 77.907
     - 77.81
   * - settling (ns), most at ss_hot
     - 22.64
     - 23.82
     - 27.73
     - 29.44
   * - CMFB loop margin (deg), least at ff_cold
     - 66.439
     - 60.621
     - 58.18
     - 50.643

The design of commit 173dcb0
----------------------------

Its stacked bias
~~~~~~~~~~~~~~~~

The design of commit 173dcb0 had every bias replica drawn as plain fingers and stacks of unit fingers, read from the stack tables, of heights whose spread over the corners fits each branch's bound, and the PMOS master fed by four stacks of four fingers. Each booster's fold line was fed by a copy of that booster's tail. bias_gen had 265 fingers and drew 0.127 of the main current at tt. Its vcm is 0.630 V. The figures below are from ``signoff run signoff/boost_ota.toml`` on its schematic (SIGNOFF OPEN, every binding row met on the schematic), run on four cores of the development machine while ``make op``, ``make startup`` and the test suite ran beside it.

.. list-table:: Figures of the stacked-bias design on the schematic
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - f_u (MHz)
     - Phase margin (deg)
     - Settling (ns)
     - Noise (nV/rtHz)
     - Supply (mA)
     - Common-mode loop margin (deg)
     - Common mode at 40 ns (mV)
   * - tt
     - 84.526
     - 116.63
     - 86.454
     - 22.64
     - 10.3871
     - 0.83905
     - 66.439
     - 0.063
   * - ss_cold
     - 85.89
     - 150.18
     - 73.397
     - 19.14
     - 8.9423
     - 0.71737
     - 68.517
     - 0.039
   * - ss_hot
     - 81.339
     - 102.36
     - 85.495
     - 27.73
     - 12.1402
     - 0.80958
     - 73.69
     - 0.349
   * - ff_hot
     - 77.907
     - 98.816
     - 86.357
     - 26.17
     - 12.3231
     - 0.9064
     - 75.753
     - 0.527
   * - ff_cold
     - 86.851
     - 148.26
     - 87.012
     - 18.39
     - 8.156
     - 0.87586
     - 58.18
     - 0.066
   * - sf_cold
     - 86.181
     - 138.87
     - 85.094
     - 17.15
     - 9.0056
     - 0.72683
     - 69.099
     - 0.015
   * - fs_hot
     - 80.128
     - 100.9
     - 86.307
     - 24.44
     - 11.9955
     - 0.97114
     - 67.807
     - 0.070
   * - fs_cold
     - 83.146
     - 125.46
     - 85.699
     - 22.24
     - 8.6677
     - 0.79014
     - 65.758
     - 0.089

The common mode at 40 ns is the step bench's printed figure; at ss_cold it is 0.039 mV, against 0.086 mV in the design of commit e64dd1e and 0.94 mV in the design of commit 853e0af. sizer_gm is 0.80% and sizer_gds 2.25% at tt. At tt the block draws 0.839 mA in the loop bench, whose supply leaves out the 10 uA reference, and the figure of merit f_u C_L / P is 116.63 MHz x 1 pF / (0.839 mA x 1.4 V) = 99.3 MHz pF/mW, against 97.0 in the design of commit e64dd1e (113.04 MHz at 0.832 mA) and 81.6 in the design of commit 853e0af.

.. list-table:: Supply at tt, the 10 uA reference included, as the sizer splits it (``make size``)
   :header-rows: 1

   * - Part
     - Commit e64dd1e (mA)
     - This design (mA)
   * - tail and both sources
     - 0.367
     - 0.376
   * - boosters
     - 0.272
     - 0.263
   * - CMFB
     - 0.161
     - 0.161
   * - bias_gen with its reference
     - 0.042
     - 0.048
   * - all
     - 0.842
     - 0.848

``make op`` measures 0.849 mA in all at tt, the bias at 47.6 uA and the tail and sources at 375.6 uA (0.1267). In commit e64dd1e it measured 0.842 mA, 42.0 uA and 366.9 uA. In the design of commit 853e0af, ``make op`` measured 0.978 mA in all, 206.5 uA for the bias and 370.7 uA for the tail and sources, which leaves 0.401 mA to the boosters and the CMFB together; the split between those two was not recorded then.


Loop bench
----------

``benches/loop.tcl`` runs ``benches/loop.spice``. A probe sits between each Cs and the pair's gate, with a series voltage source and a shunt current source driven in antiphase in the two halves, and two AC runs give the differential loop gain T by Middlebrook's double injection. The DC gain and f_u are read from A = v(outp,outn) / v(inp,inn) at the block's own pins in the voltage run, and the phase margin from T where it crosses unity. The bench also prints beta = T / A at that crossing and ``supply_ma``, the current that the block draws from vdd. The 10 uA reference is not in that figure, because it comes from outside the block.

The servo deck ``benches/servo.spice`` is the second simulation of A. It opens the loop, holds the outputs at vcm with a DC servo, and drives the pins directly. At tt it gives 83.37 dB and 110.83 MHz against the loop bench's 83.47 dB and 110.64 MHz (``loop-servo-second-simulation`` in ``make unit``).

Noise bench
-----------

``benches/noise.tcl`` runs ``.noise`` of the same network on v(outp,outn) and refers the output noise at 1 MHz to the amplifier's input by the noise gain A / (1 + T), which it takes from the loop deck run on the same netlist. It groups every device's contribution by the classes of the sizer bench and prints each class's thermal and flicker part beside the sizer's prediction.

The input source Vin of the ``.noise`` run lies between the network and the pair's gate. Its own gain to the output is smaller than the noise gain, because Vin also drives the pair's gate capacitance into the input node and the devices' noise currents do not. A figure referred to Vin is therefore larger by (Cs + Cp + Cin) / (Cs + Cp), which is 1.18 at tt, and it depends on the network's Cp and not on the amplifier. The bench prints it on a line of its own, and the row takes the figure referred by the noise gain, which is the amplifier's equivalent input noise that the sizer predicts as the noise current over gm. At ff_hot the figure referred to Vin is 15.06 nV/rtHz against 12.46 nV/rtHz by the noise gain. In the first form of the bench, the row was read from the Vin figure and missed at ff_hot by 0.05 nV/rtHz.

Three tests in ``tests/noise_bench.test`` tie the referral down at tt. The noise gain is 2.030 against 1/beta = 2.031 from the loop bench's crossing, the ratio of the two gains is 1.179 against 1.155 from the sizer's capacitances, and the pair's thermal part is 3.87 nV/rtHz against 4.13 nV/rtHz from 2 x 4kT gamma / gm with gamma = 2/3 and gm from the operating point.

Predicted and simulated figures
-------------------------------

The ratio is simulated over predicted. The gain column gives the difference in dB.

.. list-table:: DC gain (dB)
   :header-rows: 1

   * - Corner
     - Predicted
     - Simulated
     - Difference
   * - tt
     - 84.4
     - 83.47
     - -0.93
   * - ss_cold
     - 85.5
     - 84.44
     - -1.06
   * - ss_hot
     - 81.1
     - 80.27
     - -0.83
   * - ff_hot
     - 78.1
     - 77.00
     - -1.10
   * - ff_cold
     - 86.8
     - 85.78
     - -1.02
   * - sf_cold
     - 85.6
     - 84.61
     - -0.98
   * - fs_hot
     - 80.7
     - 79.33
     - -1.37
   * - fs_cold
     - 83.0
     - 82.17
     - -0.83


.. list-table:: Unity-gain frequency (MHz), phase margin (deg)
   :header-rows: 1

   * - Corner
     - f_u predicted
     - f_u simulated
     - Ratio
     - PM predicted
     - PM simulated
     - Ratio
   * - tt
     - 112.0
     - 110.6
     - 0.988
     - 87.2
     - 86.47
     - 0.992
   * - ss_cold
     - 128.5
     - 140.2
     - 1.091
     - 67.8
     - 71.50
     - 1.055
   * - ss_hot
     - 96.3
     - 96.3
     - 1.000
     - 86.0
     - 85.44
     - 0.994
   * - ff_hot
     - 98.4
     - 95.6
     - 0.972
     - 87.5
     - 86.35
     - 0.987
   * - ff_cold
     - 143.9
     - 140.0
     - 0.973
     - 87.8
     - 87.18
     - 0.993
   * - sf_cold
     - 128.3
     - 128.3
     - 1.000
     - 83.0
     - 83.08
     - 1.001
   * - fs_hot
     - 101.5
     - 98.6
     - 0.971
     - 87.9
     - 86.34
     - 0.982
   * - fs_cold
     - 122.5
     - 119.1
     - 0.972
     - 86.0
     - 85.90
     - 0.999


.. list-table:: Input noise at 1 MHz (nV/rtHz), supply current (mA)
   :header-rows: 1

   * - Corner
     - Noise predicted
     - Noise simulated
     - Ratio
     - Supply predicted
     - Supply simulated
     - Ratio
   * - tt
     - 10.72
     - 10.562
     - 0.985
     - 0.977
     - 0.968
     - 0.991
   * - ss_cold
     - 9.36
     - 9.218
     - 0.985
     - 0.827
     - 0.816
     - 0.987
   * - ss_hot
     - 12.53
     - 12.305
     - 0.982
     - 0.939
     - 0.929
     - 0.990
   * - ff_hot
     - 12.66
     - 12.461
     - 0.984
     - 1.039
     - 1.029
     - 0.990
   * - ff_cold
     - 8.46
     - 8.357
     - 0.988
     - 1.017
     - 1.008
     - 0.991
   * - sf_cold
     - 9.44
     - 9.325
     - 0.988
     - 0.831
     - 0.820
     - 0.986
   * - fs_hot
     - 12.38
     - 12.136
     - 0.980
     - 1.114
     - 1.103
     - 0.990
   * - fs_cold
     - 9.02
     - 8.832
     - 0.979
     - 0.924
     - 0.914
     - 0.990


Every binding row that these benches measure is met at every locked corner. The least margins are 7.00 dB of gain at ff_hot, 15.6 MHz of f_u at ff_hot, 16.5 deg of phase margin at ss_cold, 2.54 nV/rtHz of noise at ff_hot and 0.397 mA of supply current at fs_hot.

The sizer's supply figure holds the 10 uA reference, and the bench's does not, which accounts for the 1% by which every simulated supply falls short. The DC gain is 0.8 to 1.4 dB below the prediction at every corner, which is 9 to 15% in linear gain. The gain rests on the product of two output conductances and the booster gain on each side, so the few percent by which the sizer bench finds each gds off add up. That reading has not been traced device by device. f_u at ss_cold is 9.1% above the prediction, and the phase margin there 3.7 deg above. Neither has been traced.

The noise table of each corner in the bench's log (``build/signoff/boost_ota/spec/noise/CORNER/command.log``) gives every class beside the sizer. At tt the pair, sinks and sources are within 2% of the sizer in both parts. The boosters add 3.12 nV/rtHz (booster_p) and 0.67 nV/rtHz (booster_n) against 3.16 and 0.69 predicted, and at ff_hot 4.76 and 0.82 against 4.78 and 0.85. The cascodes add less than 0.02 nV/rtHz and the CMFB less than 0.005 nV/rtHz.

Mends of the sizer
------------------

Two predictions were more than 15% off when the benches first ran, and both causes were in the sizer.

The f_u prediction at the hot corners. On the design before this mend, the loop bench gave 80.3 MHz at ff_hot and 83.3 MHz at fs_hot against 97.6 MHz and 101.5 MHz predicted (0.82 of the prediction), and beta at the crossing was 0.53 to 0.55 against 0.5. The sizer took the on switch's capacitance at one terminal only and the open reset gate's capacitance from on-state lookups. It now reads both at every corner: the on gate's resistance and terminal capacitance at vcm, and the open reset gate's drain capacitance in its off state at the input common mode. Both terminals of the on gate load the output, and the switch pole is 1 / (Ron (C_terminal + beta C_input side)). Cp is set with the reset gate's real capacitance. With the mend, the sizer raised the pair's current from 73 uA to 91 uA a side (24 to 32 fingers of 5 um), and every f_u ratio is 0.966 to 1.067.

The noise prediction. The sizer counted the pair, sinks and sources only. On the design of the first noise runs, at ff_hot the boosters add 4.8 nV/rtHz, 15% of the noise power, and the prediction was 11.70 nV/rtHz against 12.45 nV/rtHz simulated. Each booster holds its input nodes on its own input-referred noise, which drives the conductance and capacitance of those nodes into the output. The sizer now predicts each booster's input noise from its input, fold and load devices, multiplies it by that admittance at 1 MHz over the pair's gm, and leaves the boosters 20% of the noise target in power when it sizes the main amplifier. It refuses boosters that need more. The sizes did not change, because the main amplifier already met its reduced target.

Step bench
----------

``benches/step.tcl`` runs the flip-around S/H of ``benches/sample_hold.spice`` with the sized transmission gates as every switch. Each Cs samples its half of the signal for 20 ns with its top plate at input_cm while the outputs are shorted together. At the hold edge the top-plate reset opens, the input gates open 0.5 ns later, and the feedback gates are fully on 2 ns after the edge, the sizer's edge allowance. The held step is 0.4 V about vcm, rising and falling. The same deck then runs with an ideal amplifier in place of the block, and its final differential output is the centre of the 0.4 mV band. The output common mode is read 40 ns after the hold edge against its value at the end of the run, 100 ns after the edge.

.. list-table:: Step, both directions (ns, %, mV)
   :header-rows: 1

   * - Corner
     - Settling
     - Predicted
     - Static error
     - 1/(beta A) predicted
     - Common mode at 40 ns
     - Slewing and recovery predicted
     - booster_p / booster_n output move
   * - tt
     - 22.65
     - 23.85
     - -0.0182
     - 0.0120
     - 0.155
     - 1.89
     - 62 / 19
   * - ss_cold
     - 22.23
     - 22.17
     - -0.0347
     - 0.0105
     - 0.940
     - 3.03
     - 53 / 23
   * - ss_hot
     - 27.13
     - 28.19
     - -0.0017
     - 0.0180
     - 0.170
     - 2.13
     - 56 / 27
   * - ff_hot
     - 25.36
     - 27.53
     - -0.0062
     - 0.0257
     - 0.197
     - 1.62
     - 58 / 28
   * - ff_cold
     - 18.29
     - 19.14
     - -0.0122
     - 0.0089
     - 0.079
     - 2.08
     - 80 / 16
   * - sf_cold
     - 19.21
     - 21.89
     - -0.0692
     - 0.0102
     - 0.324
     - 2.90
     - 55 / 22
   * - fs_hot
     - 24.48
     - 26.77
     - -0.0122
     - 0.0191
     - 0.155
     - 1.64
     - 56 / 17
   * - fs_cold
     - 24.89
     - 22.58
     - 0.0145
     - 0.0141
     - 0.339
     - 2.37
     - 63 / 23


Every corner settles within 27.13 ns (ss_hot), and the output common mode is at most 0.94 mV from its final value at 40 ns (ss_cold), against 1 mV. The two directions give the same figures to the last digit shown, as the circuit is symmetric. The settling is within 2.7 ns of the sizer's prediction at every corner.

The pair is never fully steered, by the bench's measure of one side under 5% of the pair's current, except for 0.09 ns at ff_cold. The sizer's slewing and booster recovery allowance assumes a fully steered pair, so that one NMOS cascode carries the whole sink current, and from that it predicts that booster_p's output must travel 239 mV. In the step the booster outputs move 53 to 80 mV (booster_p) and 16 to 28 mV (booster_n), which is within the sizer's bound. At the start of the hold phase the input nodes carry only about beta times the step, 0.2 V, less the charge that the switches inject, and the pair at gm/ID = 14 stays short of full steering.

The static error against the ideal amplifier is not the finite-gain error 1/(beta A). At tt the block holds 0.0182% more than the ideal amplifier, against a shortfall of 0.0136% from the loop bench's A and beta, and ``step-static-loop`` stays a listed miss. The switches inject charge in both runs, but the input and output common modes at which they open differ between the block and the ideal amplifier, whose outputs sit exactly at vcm. That is the likely cause of the difference, and it has not been checked. The sizer's static error (0.009 to 0.026%) is therefore printed beside the bench's figure but does not predict it.

Common-mode loop bench
----------------------

``benches/cmloop.tcl`` opens the CMFB's loop at the controlled sinks' gates and each booster's common-mode loop at the cascode gates, with probes driven in phase in both halves, in the hold network of the loop bench.

.. list-table:: Common-mode loops: unity-gain frequency (MHz) and phase margin (deg)
   :header-rows: 1

   * - Corner
     - CMFB f_u
     - booster_p f_u
     - booster_n f_u
     - CMFB margin
     - booster_p margin
     - booster_n margin
   * - tt
     - 43.33
     - 98.42
     - 43.26
     - 59.99
     - 72.05
     - 77.90
   * - ss_cold
     - 41.91
     - 92.86
     - 37.37
     - 65.54
     - 71.24
     - 79.00
   * - ss_hot
     - 32.66
     - 77.27
     - 32.75
     - 63.96
     - 72.83
     - 78.41
   * - ff_hot
     - 38.91
     - 95.59
     - 42.52
     - 62.32
     - 71.79
     - 78.11
   * - ff_cold
     - 60.64
     - 135.00
     - 59.10
     - 55.47
     - 71.47
     - 77.85
   * - sf_cold
     - 43.55
     - 100.64
     - 42.25
     - 63.49
     - 71.08
     - 78.31
   * - fs_hot
     - 41.42
     - 91.33
     - 41.83
     - 60.28
     - 72.25
     - 78.50
   * - fs_cold
     - 44.80
     - 109.38
     - 45.02
     - 62.41
     - 71.46
     - 79.12

The least margin is 55.47 deg, in the CMFB's loop at ff_cold, against the 45 deg of the project's own row ``cm_phase_margin``. The sizer places the CMFB loop's crossover at 76.8 MHz at tt, and the bench finds 43.3 MHz. The ratio of bench to sizer was 0.51 to 0.60 in every CMFB sizing tried below, lowest at the highest crossovers, so the sizer's CMFB transfer is close to twice too high. The sizer doubles the transfer because the A and B load currents move apart, which would account for a factor of 2 if the bench's loop does not see that doubling, but this has not been checked.

Attempts on the settling row
----------------------------

On the first design, with the CMFB's sense pairs on tails and loads of 4 fingers and one of the nine sink fingers controlled, the settling row missed at 7 of the 8 corners. The differential output settled in 18 to 60 ns, but the output common mode was 6.6 to 37.9 mV from its final value at 40 ns, and only ff_cold passed (17.89 ns, 0.98 mV). The common mode moved from about 0.652 V, where the shorted outputs left it, towards 0.69 V, with a time constant of tens of ns.

The cause is the CMFB's range. Each output moves 0.2 V in the step, and each native sense pair compares its output's follower with vcm's follower in weak inversion, where a pair steers fully within about 0.1 V. With the hold network of the loop bench held at a DC output of 0.417 V (0.892 and 0.475 V), the CMFB's loop gain at 10 kHz falls from 33.6 to 5.3, and the output common mode settles 44 mV above vcm. The common-mode loop then crosses near 3 MHz, and the common mode drifts to that level for the rest of the hold phase. This is the second review's case S1 in the circuit, and the review finding R2 on the CMFB's range at large swing.

Each attempt below changed only the CMFB targets in ``sizer/targets.tcl``, and was sized with ``make size`` and run with ``signoff sim signoff/boost_ota.toml step`` and ``cmloop`` in a copy of the project.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sense tails and loads (fingers)
     - cm_ugf target (MHz)
     - Controlled fingers
     - Settling met
     - Largest common mode at 40 ns (mV)
     - Least common-mode margin (deg)
   * - first design
     - 4
     - 20
     - 1
     - 1 of 8
     - 37.9 (fs_cold)
     - 74.2 (sf_cold)
   * - 1
     - 12
     - 20
     - 1
     - 0 of 2 run
     - 27.9 (fs_cold)
     - not run at every corner
   * - 2
     - 4
     - 60
     - 2
     - 0 of 1 run
     - 7.3 (tt)
     - 60.1 (ff_cold)
   * - 3
     - 12
     - 60
     - 3
     - 5 of 8
     - 6.7 (ss_cold)
     - 58.8 (ff_cold)
   * - 4, adopted
     - 24
     - 60
     - 4
     - 8 of 8
     - 0.94 (ss_cold)
     - 55.5 (ff_cold)
   * - 5
     - 12
     - 100
     - 5
     - 6 of 8
     - 1.73 (ss_cold)
     - 35.6 (ff_cold)
   * - 6
     - 24
     - 100
     - 6
     - 8 of 8
     - 0.22 (fs_cold)
     - 36.5 (ff_cold)
   * - 7
     - 36
     - 60
     -
     - refused by the sizer
     -
     -

More tail current moves the sense pairs out of weak inversion and widens their range, and more controlled fingers raise the loop gain, which both speeds the common mode and shrinks its shift. Attempts 5 and 6 leave less than 45 deg in the CMFB's loop at ff_cold, and attempt 7 leaves a sense pair's tail 1 mV short of its headroom at fs -40 C with the outputs at 0.430 V. Attempt 4 is the design in ``design/boost_ota.sizes``. It meets the row at every corner, but its 0.94 mV at ss_cold is close to the 1 mV bound, and a sense stage whose range covers the whole swing (degenerated pairs or a switched-capacitor CMFB) would remove the cause rather than outrun it. The CMFB draws 0.048 mA more than in the first design (0.148 mA at tt), and the loop and noise figures above are from this design.

Other figures of the loop bench
-------------------------------

The loop bench's beta at the crossing is 0.4924 at tt against 0.5029 from Cs over Cs, Cp and the operating point's capacitance on the input node, which is 2.1% against the 2% of its test, and stays a listed miss (``loop-beta-hand`` in ``tests/misses``).
