Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below was worked by hand against the plan's own numbers. The second table holds the cases of a later reading of the plan, each checked here by the shortest simulation that shows it. The third holds the second round on the plan's later parts (the drawn core, the chain model, the hardened logic and the faults), the fourth the repairs that a review of the first receiver asked for, the next the cases that the drawn core raised, each with the run that shows it, and the last two the third round on the plan's last parts and the repairs that came with it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. After a "1", the detector's diode load releases at its slow quiescent pole, so the middle bit of 101 reads 1 at 1.5 us, worst at 70 C with capacitors high.
     - serious
     - Detector quiescent pole of 500 kHz or more, amplifier bandwidth of 1 MHz or more, carrier-off rule of 0.75 mV at the input within 1.5 us.
     - decode bench at both clock phases (nearest sample 1.55 us and 2.45 us into the bit); row release at every corner in CI; decode at the hot, capacitor-high crossings by make crossings (doc/records/crossings.txt).
   * - R2. A plain pseudo-resistor moves 35 to 66 times over the corners, breaking start-up at ss_cold and the high-pass corner at ff_hot.
     - serious
     - The feedback element's gate is driven from a replica carrying a picoampere current divided from the reference, so its conductance follows Ut only.
     - stability bench prints highpass_hz at every corner; startup row at every corner.
   * - R3. A single weak-inversion inverter has an open-loop gain of 50 to 200, so the closed-loop gain is 14 to 18 and the trimmed threshold leaves its window at ss_cold.
     - serious
     - Open-loop gain of about 700 from self-cascoded halves, and a margin of 11 codes set from the threshold runs at tt and ss_cold, whose means sat at 2.57 mV and 2.92 mV with 10 codes in the first signoff run of 2026-12-25; with 11 codes they sit at 2.82 mV and 3.18 mV, stepped from a fresh operating point at the code found (signoff run of 2026-12-25 after the change).
     - stability bench prints closed_loop_gain at every corner; threshold row over 20 samples at tt and ss_cold.
   * - R4. The threshold's sign was reversed at the amplifier input, so an upward step never flips the comparator.
     - moderate
     - The threshold is the smallest downward step at amp_in that flips the comparator.
     - threshold bench (its staircase starts with upward steps, which must not flip); tests/measure.test cases threshold-wrong-sign and threshold-below.
   * - R5. A match centred on an assumed 20 fF misses when the real input is 15 or 25 fF.
     - moderate
     - L and Cs are computed by tcl/match.tcl from the detector's simulated input admittance at typical, then frozen.
     - s11 bench prints s11_db and cin_ff at every corner, on the extracted detector since it was drawn, and the detector's own configuration holds S11 on the detector alone; the schematic estimate (doc/records/front_end_schematic.txt) against the extraction in the README, 8.98 against 9.55 fF at tt (CI run of 2026-12-25 on be6e81c).
   * - R6. The split load's diode share k is a small difference of two unrelated currents and spreads widely over mismatch.
     - moderate
     - The detector input is cascoded so its drain sits near the replica's. A servo was not built, because the release held over mismatch at every corner.
     - row release at every corner in CI; make release-sweep, 20 samples at each corner, 0.73 mV at worst against 0.75 mV; make mismatch-decode at ss_cold, where the release was worst (doc/records/); the spread of k stays in signoff/pending (diode_share_spread).
   * - R7. A flip code of 22 plus the margin of 10 wraps to 0 and every sample reads 1.
     - moderate
     - The sum is clamped at 31 and saturated is asserted for a flip code of 0, or above 20 where the margin of 11 codes reaches the clamp.
     - rtl/calibration.sv; the RTL bench with flip codes 0, 20, 21 and 31 is listed in signoff/pending.
   * - R8. The even-finger rule gave the drain every inner strip.
     - moderate
     - For an even count the drain takes nf/2 inner strips and the source both outer strips and nf/2 - 1 inner ones.
     - tests/rfmos.test, at 1, 3, 4 and 5 fingers with source and drain swapped.
   * - R9. CPU time adds up to 95 to 120 minutes.
     - moderate
     - Corners and samples run in parallel in signoff. Each threshold sample runs three ngspice sessions of one thread: a search of about 43 us, then the staircase at the code found, beside the staircase at the nominal code.
     - the cost report of .ci/run, which fails CI past 7,500,000 Newton iterations in all or 800,000 in one run: 7,266,375 and 705,335 in the CI run of 2026-12-25 on commit be6e81c, with the detector and amplifier extracted, whose wall time was 838 s on 8 cores.

Second reading
--------------

A later reading of the plan raised three cases. Each was run on the first receiver at typical.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. A replica whose output resistance differs during calibration from its settled value gives an LSB that changes after calibration, so the trimmed threshold drifts out of its window.
     - serious
     - The replica inverter's gate is tied straight to its output with no capacitor, so its resistance is 1/gm at every frequency. The trim DAC steers a constant current into ref, so ref does not move with the code. The threshold row is stepped from a fresh operating point at the calibrated code, and the project's row trim_settling compares the comparator input difference at the end of the search with that operating point. One code moves the threshold by 0.30 mV at the input (threshold bench at tt without mismatch, run with the earlier margin of 10 codes and the search in the same record: 2.70 mV at code 21 and 2.40 mV at code 20).
     - threshold row over 20 samples at tt and ss_cold from a fresh operating point; row trim_settling (signoff/tidewake.toml), bound 0.15 mV at the input, met with 3 to 15 uV in samples 1 to 4 at tt (signoff sim of 2026-12-25).
   * - 2. A matched replica cannot hold the detector's diode share k over mismatch, and no bench applies mismatch to the detector's signal, so the 0 in 101 can read 1 at -3 sigma.
     - serious
     - The input device is cascoded so that its drain sits at the replica's voltage, which removes the DIBL part, but the mismatch of a 0.54 um^2 replica against the 1.26 um^2 input still spreads k widely (the -52 dBm step spans 4.9 to 11.7 mV over 20 samples at each corner). Judged through the signal that it shapes, the 0 after a 1 held: the release stayed within 0.75 mV in all 60 samples and no bit was wrong, so the servo slower than the data was not built.
     - row release at every corner in CI; make release-sweep and make mismatch-decode (doc/records/), which reach about 2 sigma; diode_share_spread in signoff/pending.
   * - 3. At power-up det_out falls by a PMOS gate-source voltage, Cin couples it onto the amplifier's gates and the output sits at a rail while the pseudo-resistor recharges Cin + Cf, so start-up takes milliseconds and a bench that watches only the comparator input difference can call it settled.
     - serious
     - Seen: amp_out was still 0.13 V from its operating point 2 ms after the supply ramp. A start-up timer inside the amplifier (about 1 nA into a 530 fF MIM) holds each gate to its bias until it releases by itself after about 190 us at tt, and the start-up bench requires amp_out, ref and the comparator input difference each to settle within 2 mV of its own operating point.
     - startup bench at every corner: the row startup judges the latest of the three settling times, and the project's rows startup_output and startup_reference (signoff/tidewake.toml) judge amp_out and ref each against the same 1000 us.

Second round
------------

A reviewer read the plan's later parts against the simulated figures of the first receiver. Each case was worked by hand. The last column names the run that covers it; "CI" there is the CI run of 2026-12-26 on 3aea927.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10. With the load split at k = 0.5 the step follows n Ut ln(1 + (I0(A/n Ut) - 1)/k), so a square-law model scaled at -60 dBm (1.45 mV) predicts 46 mV at -45 dBm against 33 mV, 38% high, and the model's 15% row fails with no fault planted.
     - serious
     - The model follows the detector's own law, with vn, vl and k from the operating point and only a scale from the -60 dBm run; nothing is fitted at -45 dBm.
     - model_detector at tt in CI: vn 36.1 mV, vl 49.6 mV and k 0.501 from the operating point, the amplitude share 0.919 from the -60 dBm burst, and 28.50 mV from the model against 28.93 mV from the transistors at -45 dBm, 1.51% apart.
   * - R11. A cascode that leaves the input device 45 mV of rest drain-source voltage lowers the -60 dBm gain by 23% as well as the -45 dBm step, so a model scaled at -60 dBm reads only 14% high and the model fault escapes.
     - moderate
     - The fault is set by its rest drain-source voltage near one Ut and checked once to give a model error above 20% at typical.
     - the fault replica_cascode_shorted in CI, caught by model_detector at tt: the replica cascode strapped drain to source leaves the input device 40.5 mV of rest drain-source voltage (1.5 Ut) and the model misses the transistors by 64% (57.0 mV against 20.7 mV). The same patch was run once beforehand by signoff sim at tt in a scratch copy, on the testbench's earlier form, which gave 63%.
   * - R12. With the margin of 11 codes a flip code of 21 clamps to 31 and keeps only 10 codes of margin, while the plan asserted saturated only above 21.
     - moderate
     - saturated is asserted for a flip code of 0, or once the flip code plus the margin passes 31, that is from 21 up; rtl/calibration.sv already does so.
     - rtl_bench in CI: 0 failures, with saturated at flip code 21 (code 31) and not at 20 (code 31); the fault margin_without_clamp, caught there with 2 failures (flip codes 21 and 31 wrap to 0 and 10).
   * - R13. The stock sky130hd platform times the typical library alone with no derate, so the slow and fast slack of the flow rows is never produced.
     - moderate
     - The flow script sets CORNERS to slow and fast with their libraries and a 5% derate, and says that the fast library's 1.95 V stands in for 1.98 V.
     - flow_setup, flow_hold and flow_violations in CI: setup slack 300.30 ns slow and 300.07 ns fast, hold slack 0.702 and 0.211 ns, no routing violation; flow/run.tcl prints that 1.95 V stands in for 1.98 V.

Repairs after the first receiver
--------------------------------

A review ran the first receiver's CI on a clean clone of a shared machine, where every decode run was stopped by the 30-minute run limit, and read its schematics and benches.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Repair
     - Shown by
   * - Sign-off cost beyond a small or shared machine: 12.9 million Newton iterations in the 40 threshold samples alone, and decode phases of 780,000.
     - Every deck counts its iterations (.option acct or rusage) and its CPU time, and CI prints them with their sums against 7,500,000 in all and 800,000 a run. The threshold testbench searches its step by successive approximation, each trial from the operating point, in about 64,000 iterations a sample against 322,000. A decode phase ends after its last decision (653,000 and 713,000 at tt); its records are otherwise unchanged.
     - cost report of .ci/run; doc/records/threshold_search.md; the decode records, whose bits and comparator input differences at tt, and bits and release readings at ss_cold and ff_hot, equal the old testbench's (signoff sim of 2026-12-25).
   * - Leaves that were grids of symbols tied by labels.
     - The five leaves are drawn and wired in xschem, with instance arrays and the reason for each size beside its device; their generators are gone.
     - the sorted device lines of each netlist, equal before and after (commit of the drawn leaves).
   * - Rt keeps no temperature coefficient in ngspice.
     - The kit's model gives the body of res_xhigh_po tc1 = -1.47e-3 - 5e-7 R_SH per K and tc2 = 2.7e-6 per K squared from 25 C (its documentation, Device Details, "P- poly precision resistors", says that the models carry the coefficients), and ngspice drops them. With Rt lengthened to its 0 C value on the high resistor corner, 1.067 times, the threshold at ss_cold read 3.35 to 4.40 mV over 20 samples against 3.05 to 4.05 mV unmoved. The body of Rt makes no noise in .noise either (1.9 nV/rtHz at its node against 223 nV/rtHz).
     - make rt-temperature, doc/records/rt_temperature.txt; rt_temperature in signoff/pending.
   * - The detector's diode share over mismatch (R6 and case 2 of the second reading).
     - A project row release judges the carrier-off edge at every corner from the early decode record, against the plan's 0.75 mV at the input: 0.19, 0.10 and 0.26 mV at tt, ss_cold and ff_hot (CI run of 2026-12-25 on commit 56a2c9e). Over 20 mismatch samples at each corner it held in every sample, 0.73 mV at worst (ss_cold sample 7, whose -52 dBm step of 11.7 mV shows a small diode share), with no bit error, so the servo was not built. The step at -52 dBm, printed beside the release, spans 4.9 to 11.7 mV over those samples, so the diode share spreads far beyond the plan's 15% (diode_share_spread in signoff/pending).
     - row release at every corner in CI; make release-sweep, doc/records/release_sweep_tt.txt and release_sweep_ss_cold_ff_hot.txt; make mismatch-decode at ss_cold, doc/records/mismatch_decode.txt.
   * - The crossings of the ranges were not run.
     - sweeps/tidewake-crossings.toml adds ss at 0 C with the passives low, ff at 70 C and 1.62 V with them high, and ss at 70 C and 1.62 V with them high. Every block's shortest testbench met its rows at all three (S11 -32.2 dB, phase margin 102 deg, start-up 545 us at worst), and decode met at the two hot ones with a release of 0.14 and 0.12 mV, so no crossing became a row.
     - make crossings, doc/records/crossings.txt.

After the drawn core
--------------------

The detector and amplifier were drawn, extracted and put back into every row. Each case below was found on 2026-12-25 in a signoff sim, signoff extract or make check run of an earlier layout, which its first column names, and is shown by the run in its last column; "CI" there is the CI run of 2026-12-25 on be6e81c.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Repair
     - Shown by
   * - The first amplifier layout put 51 fF of wiring on amp_out, its dominant pole (signoff extract), and the bandwidth fell from 1.71 to 0.60 MHz (signoff sim of stability at tt).
     - amp_out on two short metal 4 spines with empty tracks beside it and no shields along it; 19 fF remain (signoff extract of the last layout), about half of it inside the devices.
     - stability at every corner in both configurations: 1.02 MHz at worst (CI).
   * - The timer's nets coupled up to 9 fF into the picoampere feedback nodes and 0.4 fF into gn (signoff extract), so start-up took 1.47 ms at ss_cold (make check of the second layout).
     - The timer's devices and tracks moved apart from the feedback control devices, with vss between them; the couplings left are under 0.2 fF (signoff extract of the last layout), most of them inside the switches.
     - startup row at every corner: 811 us at ss_cold (CI); startup_budget in signoff/pending.
   * - The drawn MIM units and gn's wiring lowered the high-pass corner to 1.37 kHz at ss_cold (signoff run of the amplifier's configuration, second layout).
     - MRF shortened from 2.1 to 1.7 um.
     - stability prints highpass_hz: 1.58 kHz at ss_cold, 3.71 kHz at ff_hot (CI).
   * - With new mismatch draws one sample's offset passed the trim range, and its comparator decided 1 with no signal (make check of the second layout, sample 10 at tt and ss_cold).
     - The comparator's input pair enlarged from 0.15 to 0.6 um^2, halving the spread of the calibrated codes.
     - threshold row over 20 samples at tt and ss_cold: codes 18 to 27 (CI); calibration_range at every corner.
   * - The balancing MIM on ref_in no longer matched the kicks after these changes (flip code 11 at every corner, signoff sim of calibration with the larger pair).
     - Resized to 3.5 x 3.5 um.
     - make kickback (doc/records/kickback.txt): flip code 10 at every corner.
   * - The match must hold on the drawn detector without being computed again.
     - benches/rf_match.inc stays as computed from the schematic estimate, and make match remakes it from that estimate only.
     - s11 on the extracted detector: -21.2 dB at worst (CI); the layout fault (rf_gate under the decoupling capacitor) fails it at every corner (CI).

Third round
-----------

A reviewer read the plan's last parts (the comparator, trim DAC and bias mirrors drawn, and the wake correlator) against the measured figures of the receiver with the detector and amplifier drawn. Each case was worked by hand. The wake correlator is not built yet, so its three cases have no test yet.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14. Under a tolerance of errors, silence, a carrier that never stops or a stray 1 can match an address. 10000100 lies within 2 places of silence, 11110000 within 2 of 10110010, and a dense 32-bit address droops to 0.35 of its step through the high-pass.
     - serious
     - An address is accepted for a tolerance only if it differs in more than that many places from every single-burst window, all 0s and all 1s included, holds no run of more than four 0s, and keeps every 1 at 0.7 of its step through a first-order high-pass at 3.71 kHz.
     - not built yet (the correlator and its address rule, with their own tests)
   * - R15. Bit timing that realigns on the carrier-off edge drops a 0 in about 15% of phases at a 2% fast bit clock, because the release stretches each 1 by about 0.9 us.
     - serious
     - Realign only on a rising change, and decide 1 only when both middle samples of a bit are 1.
     - not built yet (the logic bench with stretched 1s and 2% bit clocks, and the model's Monte Carlo)
   * - R16. A listening correlator costs about 0.9 uW, against a budget of 0.5 uW.
     - serious
     - The logic's budget is 1 uW at tt from the activity of a listening record, with the calibration clock gated after done and the bit register clocked once a bit.
     - not built yet (the flow's power report)
   * - R17. The sign-off count had 52,338 iterations left, while three block-alone rows need about 57,000 and the extraction adds about 1% to 172 receiver runs.
     - serious
     - The calibration row reads the calibration run with which the decode testbench starts at each corner, so the separate calibration testbench (154,133 iterations) is gone, and each block-alone row is held to 10,000 iterations a corner.
     - the cost report of .ci/run: 7,259,108 iterations in all and 705,016 in the largest run, 240,892 under the budget (CI run on d037077)
   * - R18. A comparator row at +/-1 mV on the receiver's unequal inputs sees the kick imbalance, which changes 7.5 times over the corners, and DC rows of the mirrors or the DAC cannot fail on a capacitance-only extraction of nominal devices.
     - serious (comparator), moderate (DAC, mirrors)
     - Each block-alone row is dynamic and catches what layout does: the comparator's decisions at +/-2.5 mV through equal source impedances, the DAC's settling 1 us after each carry, and the mirrors' start-up to within 5% of every output. The kick balance on the receiver's unequal inputs stays judged by calibration_range and make kickback.
     - decision_errors, dac_settle and mirror_settle in the blocks' own configurations: no decision error at any corner and dac_settle 0.120 LSB at worst (CI run on b392852); mirror_settle 415, 456 and 351 us at tt, ss_cold and ff_hot, failing its 300 us at every corner (signoff sims on bd955a2; in signoff/pending); calibration_range in CI, 0 at every corner, and doc/records/kickback.txt, flip codes 10, 11 and 11 against the ideal 10 (kickback_balance in signoff/pending).

Repairs with the rest of the core drawn
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Repair
     - Shown by
   * - make decode printed nothing for 7.5 to 14.5 minutes on a fresh clone.
     - The decode testbench runs its three ngspice sessions interactively, with a start-up file that leaves ngspice's progress on, and prints the simulated time that each has reached every 20 s. make decode shows the testbench's log as it grows.
     - doc/records/decode_progress.md: the same figures, samples and iteration counts at tt as the batch runs.
   * - make rt-temperature ran on the schematic netlists before layout, and the decode rows at ff_hot had never run with Rt at its 70 C value.
     - Rt is drawn as 12 segments, so both targets draw the segments longer or shorter in a copy of the DAC's layout and simulate the five extracted blocks.
     - make rt-temperature (doc/records/rt_temperature.txt) and make rt-hot-decode (doc/records/rt_hot_decode.txt): with Rt at its 0 C value the threshold at ss_cold reads 3.35 to 4.29 mV, 0.21 mV inside 4.5 mV, so the margin stays at 11 codes; at ff_hot with Rt at its 70 C value the decode has no bit error, code 22 and a release of 0.153 mV
   * - Start-up took 811 us at ss_cold against the plan's 600 us, with about 25 fF of wiring on each picoampere node of the amplifier's DC feedback.
     - The NMOS control devices stand in a row of their own right above MQF, MQS and MQT. vctln, nfb, vctlp and ibias_feedback carry 22, 8, 18 and 19 fF against 30, 22, 24 and 27 fF (signoff extract).
     - startup at every corner from a discharged chip: 667, 957 and 496 us at tt, ss_cold and ff_hot (signoff sim on ee5acbd); startup_budget in signoff/pending.
   * - The start-up testbench drew the reference from t = 0, so its transient began with the mirrors already biased and read start-up about a fifth short.
     - iref ramps with the supply, as on the chip.
     - the startup row above.
   * - The mirrors' own testbench drew the reference from t = 0 too, so mirror_settle was read from biased mirrors.
     - iref ramps with the supply, as on the chip.
     - R18: mirror_settle now fails its 300 us at every corner.

