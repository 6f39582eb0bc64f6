boost_ota on the schematic
==========================

``boost_ota`` is measured in the hold phase of the flip-around S/H that it drives. The network is ``benches/hold_network.spice``: Cs = 0.5 pF per side from the sizes file, Cp so that beta is 0.5 with the pair's gate and the open reset gates at tt, 1 pF on each output, and the sized transmission gates held on between each output and its Cs. vcm is the sizer's 0.640 V and the 10 uA reference comes from an ideal source outside the block. Every figure on this page comes from ``signoff run signoff/boost_ota.toml`` on the schematic of the design in ``design/boost_ota.sizes``, with the predictions of ``make size`` on the same sizes.

Loop bench
----------

``benches/loop.tcl`` runs ``benches/loop.spice``. A probe sits between each Cs and the pair's gate, with a series voltage source and a shunt current source driven in antiphase in the two halves, and two AC runs give the differential loop gain T by Middlebrook's double injection. The DC gain and f_u are read from A = v(outp,outn) / v(inp,inn) at the block's own pins in the voltage run, and the phase margin from T where it crosses unity. The bench also prints beta = T / A at that crossing and ``supply_ma``, the current that the block draws from vdd. The 10 uA reference is not in that figure, because it comes from outside the block.

The servo deck ``benches/servo.spice`` is the second simulation of A. It opens the loop, holds the outputs at vcm with a DC servo, and drives the pins directly. At tt it gives 83.38 dB and 110.40 MHz against the loop bench's 83.48 dB and 110.22 MHz (``loop-servo-second-simulation`` in ``make unit``).

Noise bench
-----------

``benches/noise.tcl`` runs ``.noise`` of the same network on v(outp,outn) and refers the output noise at 1 MHz to the amplifier's input by the noise gain A / (1 + T), which it takes from the loop deck run on the same netlist. It groups every device's contribution by the classes of the sizer bench and prints each class's thermal and flicker part beside the sizer's prediction.

The input source Vin of the ``.noise`` run lies between the network and the pair's gate. Its own gain to the output is smaller than the noise gain, because Vin also drives the pair's gate capacitance into the input node and the devices' noise currents do not. A figure referred to Vin is therefore larger by (Cs + Cp + Cin) / (Cs + Cp), which is 1.18 at tt, and it depends on the network's Cp and not on the amplifier. The bench prints it on a line of its own, and the row takes the figure referred by the noise gain, which is the amplifier's equivalent input noise that the sizer predicts as the noise current over gm. At ff_hot the figure referred to Vin is 15.05 nV/rtHz against 12.45 nV/rtHz by the noise gain. In the first form of the bench, the row was read from the Vin figure and missed at ff_hot by that 0.05 nV/rtHz.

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
     - 83.48
     - -0.92
   * - ss_cold
     - 85.5
     - 84.36
     - -1.14
   * - ss_hot
     - 81.1
     - 80.30
     - -0.80
   * - ff_hot
     - 78.1
     - 77.04
     - -1.06
   * - ff_cold
     - 86.8
     - 85.78
     - -1.02
   * - sf_cold
     - 85.6
     - 84.56
     - -1.04
   * - fs_hot
     - 80.7
     - 79.30
     - -1.40
   * - fs_cold
     - 83.0
     - 82.14
     - -0.86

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
     - 110.2
     - 0.984
     - 87.2
     - 86.46
     - 0.991
   * - ss_cold
     - 128.5
     - 137.1
     - 1.067
     - 67.8
     - 72.98
     - 1.076
   * - ss_hot
     - 96.3
     - 95.43
     - 0.991
     - 86.0
     - 85.49
     - 0.994
   * - ff_hot
     - 98.4
     - 95.56
     - 0.971
     - 87.5
     - 86.36
     - 0.987
   * - ff_cold
     - 143.9
     - 140.3
     - 0.975
     - 87.8
     - 87.18
     - 0.993
   * - sf_cold
     - 128.3
     - 128.7
     - 1.003
     - 83.0
     - 81.86
     - 0.986
   * - fs_hot
     - 101.5
     - 98.57
     - 0.971
     - 87.9
     - 86.34
     - 0.982
   * - fs_cold
     - 122.5
     - 118.4
     - 0.966
     - 86.0
     - 86.02
     - 1.000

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
     - 10.57
     - 0.986
     - 0.930
     - 0.920
     - 0.990
   * - ss_cold
     - 9.36
     - 9.245
     - 0.988
     - 0.783
     - 0.772
     - 0.985
   * - ss_hot
     - 12.53
     - 12.32
     - 0.983
     - 0.891
     - 0.881
     - 0.988
   * - ff_hot
     - 12.66
     - 12.45
     - 0.984
     - 0.989
     - 0.979
     - 0.990
   * - ff_cold
     - 8.46
     - 8.355
     - 0.988
     - 0.971
     - 0.962
     - 0.991
   * - sf_cold
     - 9.44
     - 9.345
     - 0.990
     - 0.784
     - 0.772
     - 0.984
   * - fs_hot
     - 12.38
     - 12.14
     - 0.981
     - 1.066
     - 1.056
     - 0.991
   * - fs_cold
     - 9.02
     - 8.842
     - 0.980
     - 0.881
     - 0.871
     - 0.989

Every binding row that these benches measure is met at every locked corner. The least margins are 7.04 dB of gain at ff_hot, 15.4 MHz of f_u at ss_hot, 18.0 deg of phase margin at ss_cold, 2.55 nV/rtHz of noise at ff_hot and 0.444 mA of supply current at fs_hot.

The sizer's supply figure holds the 10 uA reference, and the bench's does not, which accounts for the 1% by which every simulated supply falls short. The DC gain is 0.8 to 1.4 dB below the prediction at every corner, which is 9 to 15% in linear gain. The gain rests on the product of two output conductances and the booster gain on each side, so the few percent by which the sizer bench finds each gds off add up. That reading has not been traced device by device. f_u at ss_cold is 6.7% above the prediction, and the phase margin there 5.2 deg above. Neither has been traced.

The noise table of each corner in the bench's log (``build/signoff/boost_ota/spec/noise/CORNER/command.log``) gives every class beside the sizer. At tt the pair, sinks and sources are within 2% of the sizer in both parts. The boosters add 3.12 nV/rtHz (booster_p) and 0.67 nV/rtHz (booster_n) against 3.16 and 0.69 predicted, and at ff_hot 4.73 and 0.82 against 4.78 and 0.85. The cascodes add less than 0.02 nV/rtHz and the CMFB less than 0.005 nV/rtHz.

Mends of the sizer
------------------

Two predictions were more than 15% off when the benches first ran, and both causes were in the sizer.

The f_u prediction at the hot corners. On the design before this mend, the loop bench gave 80.3 MHz at ff_hot and 83.3 MHz at fs_hot against 97.6 MHz and 101.5 MHz predicted (0.82 of the prediction), and beta at the crossing was 0.53 to 0.55 against 0.5. The sizer took the on switch's capacitance at one terminal only and the open reset gate's capacitance from on-state lookups. It now reads both at every corner: the on gate's resistance and terminal capacitance at vcm, and the open reset gate's drain capacitance in its off state at the input common mode. Both terminals of the on gate load the output, and the switch pole is 1 / (Ron (C_terminal + beta C_input side)). Cp is set with the reset gate's real capacitance. With the mend, the sizer raised the pair's current from 73 uA to 91 uA a side (24 to 32 fingers of 5 um), and every f_u ratio is 0.966 to 1.067.

The noise prediction. The sizer counted the pair, sinks and sources only. At ff_hot the boosters add 4.8 nV/rtHz, 14% of the noise power, and the prediction was 11.70 nV/rtHz against 12.45 nV/rtHz simulated. Each booster holds its input nodes on its own input-referred noise, which drives the conductance and capacitance of those nodes into the output. The sizer now predicts each booster's input noise from its input, fold and load devices, multiplies it by that admittance at 1 MHz over the pair's gm, and leaves the boosters 20% of the noise target in power when it sizes the main amplifier. It refuses boosters that need more. The sizes did not change, because the main amplifier already met its reduced target.

Attempts on missed rows
-----------------------

No binding row that the loop and noise benches measure misses at any locked corner on this design, so no design change was made for them. The loop bench's beta at the crossing is 0.4924 at tt against 0.5029 from Cs over Cs, Cp and the operating point's capacitance on the input node, which is 2.1% against the 2% of its test, and stays a listed miss (``loop-beta-hand`` in ``tests/misses``).
