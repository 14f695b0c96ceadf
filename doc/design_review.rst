Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below was worked by hand against the plan's own numbers. The second table holds the cases of a later reading of the plan, each checked here by the shortest simulation that shows it.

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
     - decode bench at both clock phases (nearest sample 1.55 us and 2.45 us into the bit); the hot crossing outside CI is listed in signoff/pending.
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
     - s11 bench prints s11_db and cin_ff at every corner.
   * - R6. The split load's diode share k is a small difference of two unrelated currents and spreads widely over mismatch.
     - moderate
     - The detector input is cascoded so its drain sits near the replica's; a servo is not built yet.
     - row decode_mismatch of sweeps/tidewake-mismatch.toml, decode over 20 mismatch samples at tt, run outside CI by make mismatch-decode: met, no bit error in any sample (signoff sim of 2026-12-25, doc/records/mismatch_decode.txt); the servo stays in signoff/pending.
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
     - wall time printed at the end of .ci/run: 1244 s on a clean clone with 8 cores (CI run of 2026-12-25 on commit 65b7fa9).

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
     - Still open. The input device is cascoded so that its drain sits at the replica's voltage, which removes the DIBL part, but the mismatch of a 0.54 um^2 replica against the 1.26 um^2 input still moves k by about 40% at one sigma by estimate. A servo slower than the data is the fix on the list.
     - row decode_mismatch of sweeps/tidewake-mismatch.toml, run outside CI by make mismatch-decode: no bit error in any of 20 samples at tt (signoff sim of 2026-12-25), which reaches about 2 sigma; the servo stays in signoff/pending (detector_servo).
   * - 3. At power-up det_out falls by a PMOS gate-source voltage, Cin couples it onto the amplifier's gates and the output sits at a rail while the pseudo-resistor recharges Cin + Cf, so start-up takes milliseconds and a bench that watches only the comparator input difference can call it settled.
     - serious
     - Seen: amp_out was still 0.13 V from its operating point 2 ms after the supply ramp. A start-up timer inside the amplifier (about 1 nA into a 530 fF MIM) holds each gate to its bias until it releases by itself after about 190 us at tt, and the start-up bench requires amp_out, ref and the comparator input difference each to settle within 2 mV of its own operating point.
     - startup bench at every corner: the row startup judges the latest of the three settling times, and the project's rows startup_output and startup_reference (signoff/tidewake.toml) judge amp_out and ref each against the same 1000 us.
