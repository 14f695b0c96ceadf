# tidewake

tidewake is an always-on 915 MHz OOK wake-up receiver IP in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C) for an industrial sensor node on a coin cell. It decodes a wake pattern at -45 dBm on about 2.3 uW and trims its own threshold each time it powers up.

The carrier arrives from a 50 ohm source through an off-core L-match with an inductor Q of 30. A subthreshold NMOS square-law detector turns it into a baseband step, a capacitively coupled current-reuse inverter amplifies that step by 20, and a StrongARM comparator clocked at 1 MHz compares it with a reference that a matched replica of the amplifier holds at the quiescent level. A 5-bit binary-weighted current DAC shifts the reference through Rt, and the calibration logic sets its code by a successive-approximation search at power-up. Cascoded mirrors copy the 20 nA bench reference to every block.

```
50 ohm -- Cs --+-- rf_in -- Rg -- detector -- det_out -- amplifier -- amp_out ------> comparator --> data
               L (Q 30)                                   replica --- ref -- Rt -- ref_in --^      ^ clk 1 MHz
               +-- rf_bias                                                   ^ trim DAC <-- calibration logic
               bias mirrors (iref 20 nA) --> detector, amplifier, replica, trim DAC
```

Every multifinger RF device takes its drain and source areas, perimeters and gate resistance from the Tcl procedure `rfmos` (tcl/rfmos.tcl), which applies the shared-diffusion rule by finger count. The detector leaf calls it through xschem's tcleval(), and the receiver level puts its gate resistance in series with the detector gate, so the schematic carries what layout will do to the match.

## Results

All figures come from `signoff run` of the six configurations in the CI run of 2026-12-26 on a clean clone of commit b392852, unless a row names another run. doc/datasheet.md gathers them by function, with the view of each. All five analog blocks, the detector, the amplifier, the comparator, the trim DAC and the bias mirrors, are simulated from their capacitance-only extraction in every row of the receiver; only the routes between the blocks stay estimated wire loads at the receiver level. Threshold figures cover 20 mismatch samples at each listed corner. The extracted netlists put the devices in another order than the schematics, so the mismatch samples are a new draw of the same distribution.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: bit errors, 101 at -45 dBm, both clock phases | 0 | 0 | 0 | 0 |
| threshold after trim at the amplifier input, from the operating point at the calibrated code | 1.5 to 4.5 mV | 2.75 to 3.79 mV, mean 3.21 mV | 3.24 to 4.19 mV, mean 3.64 mV | |
| threshold before trim, mean and sigma (stretch) | 3 sigma within 4.5 mV | 3.05 mV, 1.16 mV (missed) | 3.39 mV, 1.18 mV (missed) | |
| calibration cycles, start to done | 100 | 28 | 28 | 28 |
| S11 at 915 MHz, extracted detector | -8 dB (stretch -12 dB at tt) | -22.9 dB | -21.2 dB | -25.7 dB |
| analog power, clock running | 6 uW | 2.32 uW | | |
| analog supply current, clock running | 6 uA | | | 1.42 uA |
| amplifier loop phase margin | 45 deg | 105.5 deg | 105.7 deg | 104.3 deg |
| start-up from a 10 us ramp of the supply and the reference, clock held low: the latest of amp_out, ref and the comparator input difference (signoff sim on ee5acbd) | 1000 us | 667 us | 957 us | 496 us |
| chain model's detector step at -45 dBm against the transistors' | 15% | 1.77% | | |
| missed wake of the 8-bit pattern at -52 dBm, model and noise from .noise (stretch) | 1000 ppm | 2.5e-8 ppm | | |
| failures of the logic's own testbench | 0 | 0 | | |
| logic outputs unknown after reset | 0 | 0 | | |
| worst setup slack of the routed logic, slow and fast libraries, 5% derate | 0 ns | 300.07 ns | | |
| worst hold slack of the routed logic | 0 ns | 0.211 ns | | |
| detailed-routing violations of the logic | 0 | 0 | | |

The configuration adds rows of its own (doc/design_review.rst). The same run gave:

| project row | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_settling: comparator input difference 12 us after the search against the operating point at the code found, at the amplifier input | 0.15 mV | 67 to 119 uV | 44 to 98 uV | |
| calibration_range: the logic's saturated flag after the search, nominal devices, from the calibration run with which the decode testbench starts | 0 | 0 | 0 | 0 |
| trim_steps: smallest step between adjacent trim codes, in mean steps | at least 0.5 | 0.944 | 0.927 | 0.955 |
| release: amp_out 1.5 us after the carrier of a -45 dBm bit stops, against the carrier-off lead, at the amplifier input | 0.75 mV | 0.027 mV | 0.396 mV | 0.153 mV |
| startup_output: amp_out within 2 mV of its operating point (signoff sim on ee5acbd) | 1000 us | 667 us | 957 us | 496 us |
| startup_reference: ref within 2 mV of its operating point (signoff sim on ee5acbd) | 1000 us | 384 us | 411 us | 309 us |

The release is the size of the difference from the lead, so a reading near zero, as at tt, means that amp_out is back at its lead level 1.5 us after the carrier stops.

The same run printed these design figures beside the rows.

| figure | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| amplifier closed-loop gain at 100 kHz | 19.94 | 19.75 | 20.14 | stability |
| amplifier open-loop gain at 10 kHz | 747 | 732 | 729 | stability |
| amplifier bandwidth | 1.04 MHz | 1.09 MHz | 0.96 MHz | stability |
| amplifier high-pass corner | 2.46 kHz | 1.60 kHz | 3.71 kHz | stability |
| amplifier quiescent output | 0.576 V | 0.616 V | 0.527 V | stability |
| detector input capacitance at rf_gate | 9.55 fF | 9.51 fF | 9.60 fF | s11 |
| detector step at -45 dBm through the match, loaded by the amplifier | 29.5 mV | 34.1 mV | 24.3 mV | decode |
| calibrated trim code without mismatch | 21 | 22 | 22 | decode |
| calibrated trim codes over 20 mismatch samples | 15 to 28 | 16 to 28 | | threshold |
| trim step at the comparator | 5.69 mV | 6.31 mV | 5.04 mV | trim |
| S11 at 902 and 928 MHz | -9.8, -7.3 dB | -10.1, -7.0 dB | -9.3, -7.6 dB | s11 |
| noise at the amplifier input, 1 kHz to 1 MHz | 0.33 mV | | | model |

Five configurations give SIGNOFF PASS: the receiver's and those of the detector, the amplifier, the comparator and the trim DAC. The receiver's meets every binding row, and its two stretch rows print as met (S11 at tt, the missed wake) and missed (the threshold before trim, after three attempts in doc/records/threshold_untrimmed_attempts.md). The five block configurations add zero DRC errors and an LVS match. Four of them meet their own rows. The bias mirrors' configuration gives SIGNOFF OPEN, because mirror_settle fails its 300 us at every corner (table under Drawn core). All four planted faults are caught. signoff/pending lists the stretch row missed, the mirrors' row and every plan budget or check outside the simulator that is not met, with its reason, and CI prints it.

### Chain model, logic and flow

model/chain.va describes the chain for OpenVAF in four continuous blocks: the match's gain, the detector's own law det_out = vq - vl ln(1 + (I0(A/vn) - 1)/k) through its release pole, the amplifier's gain band-passed between its corners, and a tanh comparator. benches/model.tcl takes every parameter from transistor runs of the corner it runs: an operating point and AC runs of the front end with the amplifier's input as its load, and two 915 MHz bursts at -60 and -45 dBm with the clock held. Only the share of the gate amplitude that reaches the channel is set, from the -60 dBm burst; the model then reads 28.37 mV at -45 dBm against the transistors' 28.88 mV on the same burst. The same testbench runs the 8-bit pattern 10110010 through the model from -60 to -40 dBm and turns the samples at 1.55 and 2.45 us into bits into the missed-wake curve of the datasheet, with the noise at the comparator input from .noise (0.35 mV at the amplifier input, Rt's thermal noise added by hand).

rtl/calibration_tb.sv checks the logic around a behavioural comparator and DAC at flip codes 0, 1, 10, 20, 21 and 31, with one vote flipped near the flip code, start during reset and a reset during a search; each search takes 28 cycles. rtl/reset_tb.sv counts unknown outputs after reset. flow/run.tcl runs the kit's stock OpenROAD flow on sky130hd at 1 MHz with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries as its corners and a 5% derate, then times the routed design one library at a time: 155 cells on 4,414 um^2, setup slack 300.30 and 300.07 ns, hold slack 0.702 and 0.211 ns, no routing violation, and 0.74 nW of leakage at tt (1.29 nW at ff -40 C, 1.93 uW at ff 100 C). The fast library's 1.95 V stands in for 1.98 V. The flow took 120 s of wall time in CI.

The two planted faults of this part, both caught: the replica cascode strapped drain to source in the detector's layout (tests/faults/replica_cascode_shorted.patch) leaves the input device 40 mV of rest drain-source voltage, and the model then misses the transistors by 62% at -45 dBm; the margin added without its clamp (tests/faults/margin_without_clamp.patch) wraps flip codes 21 and 31 to codes 0 and 10, which the logic's testbench counts as 2 failures.

### Drawn core

All five analog blocks are drawn, each by a short Magic script (layout/CELL.tcl) that places the kit's device, resistor and MIM generators through the drawing procedures of layout/primitives.tcl. Each block has its own configuration (signoff/CELL.toml) with zero DRC errors, an LVS match and a row on the block alone, and the receiver simulates all five from their capacitance-only extraction.

![detector layout](doc/detector_layout.png)
![amplifier layout](doc/amplifier_layout.png)
![comparator layout](doc/comparator_layout.png)
![trim DAC layout](doc/trim_dac_layout.png)
![bias mirrors layout](doc/bias_mirrors_layout.png)

- Detector. The input device is one 7-finger device whose own strips are shared, with x on the odd strips, so drain and source each take one outer and three inner strips as tcl/rfmos.tcl counts them. Its cascode and the bias replica pair stand in the same row and orientation, with a dummy at each end. The 26 PMOS units are interleaved in one row (MPD, MPS, MPB, MPR repeated) with end dummies. rf_gate enters on the row's edge and runs about 2.3 um on metal 2. The 10 pF decoupling capacitor under the rows is a 3 x 3 array of 23.3 um MIM units, because the kit's generator stops at 30 um.
- Amplifier. The main and replica units alternate in their PMOS rows, and the NMOS halves sit symmetric about the row's centre. The 20 Cin units and Cf form one array with Cf at its centre and a ring of 24 dummy units. amp_out runs on two short metal 4 spines with empty tracks beside it, and the timer's nets keep clear of gn, gp and the picoampere feedback nodes. The NMOS devices of the DC feedback's control stand in a row of their own right above MQF, MQS and MQT, so vctln, nfb, vctlp and ibias_feedback carry 22, 8, 18 and 19 fF of wiring (signoff extract).
- Comparator. Each input device is two units of 0.5 um by 0.36 um, placed as a common-centroid quad a b b a between two dummies, with the drains of each a and b pair facing each other so that every drain strip has a tail strip on its other side. Every row is centred on the StrongARM's axis: the tail device between dummies with the PMOS latch pair outside them, the NMOS latch and reset devices, then the set-reset latch and the clock and output buffers on the far side from the inputs. The risers of x_inp and x_inn and of sa_p and sa_n stand at mirrored places, and inp and inn enter on the top edge with equal routes. x_inp and x_inn carry 6.49 and 6.51 fF, sa_p and sa_n 8.28 and 8.27 fF (signoff extract).
- Trim DAC. Every bit's unit sources stand in one PMOS array, point-symmetric about its centre (bit 0's unit on it, the 16 of bit 4 around it), so that a linear gradient moves every bit by the same fraction; every row ends in a dummy. The steering pairs and their inverters stand in rows under the middle of the array, where each steering node and ref_in come down a metal 3 spine, and the sink's NMOS rows stand next to them. Rt is 12 equal straight segments of res_xhigh_po, 0.35 um by 33.86 um, joined on metal 1, 2.994 Mohm as in the schematic. Two 10 x 10 um MIM units, 0.4 pF, hold the units' common gate ibias against the steering nodes' swing. ref_in carries 20.9 fF and the most significant steering node 25.5 fF (signoff extract). The plan's balancing MIM at ref_in is not drawn: with the drawn comparator and DAC, the smallest MIM that the kit's generator draws gave the same flip codes as none (doc/failures.md, Balancing MIM no longer balanced), and without one they are 10, 11 and 11 (kickback.txt under Sweeps outside CI).
- Bias mirrors. The diode units and the three 75 nA outputs (ibias_det, ibias_main, ibias_replica) are interleaved in one row so that the columns of each group, counted from the centre, sum to zero, with ibias_main and ibias_replica mirror images of each other. The chains of ibias_dac and of the picoampere branch stand symmetric on either side, with end dummies, and each cascode stands over its own unit in a second row. The picoampere divider stands in a row of its own at the right end: ten diodes flank the ten-finger series stack, whose inner nodes are bare strips. The rows make a strip 510 um long and 16 um high, meant to run along the edge of the core.

The sizes are the bounding boxes of the GDS files that `make layout` writes for b392852. The core's area is their sum, since no top cell is drawn yet.

| drawn cell | size | area |
|---|---|---|
| detector | 78.0 x 87.7 um | 6,838 um^2 |
| amplifier | 84.9 x 135.0 um | 11,454 um^2 |
| comparator | 15.5 x 44.0 um | 680 um^2 |
| trim DAC | 55.4 x 108.6 um | 6,017 um^2 |
| bias mirrors | 510.2 x 15.8 um | 8,053 um^2 |
| core (the five drawn cells) | | 33,041 um^2 |

Each block's own configuration, in the same CI run:

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| detector | S11 at 915 MHz through the frozen match | -8 dB | -22.9 dB | -21.2 dB | -25.7 dB |
| amplifier | loop phase margin | 45 deg | 105.0 deg | 105.0 deg | 104.1 deg |
| comparator | decision_errors: +/-2.5 mV through 3.0 Mohm and 46 fF, eight decisions | 0 | 0 | 0 | 0 |
| trim DAC | dac_settle: ref_in 1 us after each carry against its settled value | 0.25 LSB | 0.086 LSB | 0.120 LSB | 0.059 LSB |
| bias mirrors | mirror_settle: every output within 5% after a 10 us supply ramp | 300 us | 415 us, fails | 456 us, fails | 351 us, fails |

The bias mirrors' row comes from the signoff sims on bd955a2, from discharged mirrors with the reference ramped with the supply; the picoampere feedback output settles last.

These receiver figures moved by more than 2% from the CI run on 3aea927, where the comparator, the DAC and the mirrors were schematics with estimated wire loads and the detector and amplifier were already drawn. A cause marked A/B was shown by running the same testbench on a scratch copy of the receiver's configuration with one block's schematic in place of its extraction, or with the amplifier drawn as at 3aea927 (signoff sim on b392852, 2026-12-26, not committed).

| figure | CI on 3aea927 | CI on b392852 | cause |
|---|---|---|---|
| analog power at tt | 2.22 uW | 2.32 uW | the comparator's extraction (A/B: 2.19 uW with its schematic); its internal nodes carry 6.5 to 8.3 fF against the 1 fF estimated, and each clock charges them |
| supply current at ff_hot | 1.35 uA | 1.42 uA | the same (A/B: 1.33 uA) |
| amplifier bandwidth | 1.10, 1.15, 1.02 MHz | 1.04, 1.09, 0.96 MHz | the comparator's input wiring on amp_out, 2.2 fF to the rails and 0.9 fF to inn (A/B: 1.01 MHz at ff_hot); 0.96 MHz misses the plan's 1 MHz (amplifier_bandwidth in signoff/pending) |
| trim_steps | 0.989, 0.985, 0.991 | 0.944, 0.927, 0.955 | the DAC's extraction (A/B: 0.985, 0.983, 0.984 with its schematic); the smallest step is now the one from 29 to 30 |
| threshold after trim, range | 2.89 to 3.44 mV at tt, 3.39 to 3.95 mV at ss_cold | 2.75 to 3.79 mV, 3.24 to 4.19 mV | the comparator's smaller input pair (doc/failures.md, Comparator too slow for high inputs): its offset spreads the calibrated codes over 15 to 28 against 18 to 27; the means moved by under 2% |
| threshold before trim, sigma | 0.80, 0.84 mV | 1.16, 1.18 mV | the same pair, 0.36 um^2 a device against 0.6 |
| threshold before trim, mean | 2.96, 3.30 mV | 3.05, 3.39 mV | not isolated: a new draw of the samples with the new pair |
| calibrated code without mismatch | 21, 21, 21 | 21, 22, 22 | the kick balance of the drawn comparator and DAC: flip codes 10, 11 and 11 (make kickback) |
| release | 0.014, 0.333, 0.171 mV | 0.027, 0.396, 0.153 mV | not isolated, since each A/B would cost two decode phases of about 700,000 iterations; the bound is 0.75 mV |
| model against transistors at -45 dBm | 1.51% | 1.77% | not isolated; the mirrors' extraction is part of it (A/B: 1.64% with their schematic), and the fit rests on a -60 dBm step read near the simulator's tolerance (Chain model in the datasheet) |
| release pole of the model | 866 kHz | 884 kHz | the same (A/B: 877 kHz) |
| missed wake at -52 dBm (stretch) | 2.3e-8 ppm | 2.5e-8 ppm | follows the model's step and noise, far in the tail where it moves steeply |

The detector step, S11, the detector's input capacitance, the gains, the high-pass corner, the phase margin, the trim step and the calibration cycles moved by under 2%. Start-up is not compared, because its testbench changed after both runs.

The specification asks how far the schematic estimates of the detector's gate capacitance and conversion gain lie from extraction. The schematic estimate is the schematic with its estimated wire loads (2 fF on rf_gate, x and vcas), the view that the match was computed and frozen from (doc/records/front_end_schematic.txt). The extraction is that of the CI run above.

| figure | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input capacitance at rf_gate (s11 testbench) | schematic estimate | 8.98 fF | 8.97 fF | 9.00 fF |
| | extracted | 9.55 fF | 9.51 fF | 9.60 fF |
| | difference | +0.57 fF | +0.54 fF | +0.60 fF |
| detector step at -45 dBm through the match, loaded by the amplifier (decode testbench) | schematic estimate | 30.1 mV | 32.9 mV | 25.8 mV |
| | extracted | 29.5 mV | 34.1 mV | 24.3 mV |
| | difference | -2.2% | +3.6% | -5.8% |

The extracted input capacitance lies 0.6 fF above the 8.96 fF that the match was tuned to, well inside the +/-2.5 fF of the stretch row's window. The extracted wiring of rf_gate, 2.6 fF against the 2 fF estimate (signoff extract of the detector), is about the whole difference. The areas of the input device's strips come out 8% larger than the procedure counts, because the kit's generator draws contacts further from the gate than the licon rules that the procedure uses (rfmos_generator_strips in signoff/pending).

The two planted faults of this part are caught in the same run. rf_gate routed about 79 um up the detector's edge under the decoupling capacitor (tests/faults/rf_gate_long_route.patch) puts S11 at -2.0 to -1.9 dB at every corner in the detector's configuration. The trim DAC's most significant steering pair swapped in layout/trim_dac.tcl (tests/faults/trim_dac_swapped_steering.patch), so that bit 4 steers its units to ref_in when it is 0, makes the code step back by 15.8 mean steps from 15 to 16, which trim_steps catches at every corner.

### Sign-off cost

Every ngspice run counts its Newton iterations (`.option acct`, or `rusage` in a control block) and its CPU time, and `.ci/run` prints them for every run, then their sums per testbench, through benches/cost.tcl. CI fails when a count is missing, when all runs together pass 7,500,000 iterations or when one run passes 800,000.

| testbench | runs | iterations | largest run | CPU |
|---|---|---|---|---|
| decode, with the calibration run with which it starts | 9 | 4,182,695 | 705,016 | 7,528 s |
| threshold | 120 | 2,677,528 | 38,719 | 5,408 s |
| model, and its planted fault | 15 | 220,956 | 54,853 | 358 s |
| startup | 3 | 43,076 | 14,605 | 96 s |
| trim, and its planted fault | 6 | 37,298 | 6,388 | 70 s |
| supply | 2 | 32,761 | 16,628 | 58 s |
| comparator decision, the comparator alone | 3 | 25,065 | 8,606 | 26 s |
| dac, the trim DAC alone | 3 | 18,442 | 6,437 | 22 s |
| mirrors, the bias mirrors alone | 3 | 7,706 | 2,711 | 7 s |
| s11 and stability, in the receiver and in the detector's and amplifier's own configurations, with the layout fault | 15 | 13,581 | 1,899 | 28 s |
| all | 179 | 7,259,108 | 705,016 | 13,601 s |

These are the counts of the CI run on d037077 on 8 cores, whose wall time was 1,995 s; `make check` runs signoff with one job a core. Iterations repeat from run to run, while CPU time grows with the load and the extraction: a decode phase took 1,144 to 1,251 s of CPU, about 1.8 ms an iteration. The separate calibration testbench (154,133 iterations) is gone, since the decode testbench's own calibration run gives the calibration rows, and each block-alone testbench stays under 10,000 iterations a corner. That leaves 240,892 iterations of the budget. The logic's testbench and the flow run no ngspice.

### Sweeps outside CI

The make targets below run configurations of sweeps/ through `signoff sim` and keep their output in doc/records/, misses too. The records kickback, rt_temperature and rt_hot_decode were made on 2026-12-26 with all five blocks extracted, on b392852 (kickback on its parent f7fe2e5, whose sources are the same but for that record). The release, mismatch and crossing records were made before anything was drawn, on the schematic netlists with the first comparator; their targets now run on the extraction and have not been run again.

| record | what was run | result |
|---|---|---|
| kickback.txt | the comparator's kick on amp_out and ref_in and the calibration at every corner (make kickback) | kicks of 7.5 to 36.9 mV on amp_out and 4.9 to 18.9 mV on ref_in; flip codes 10, 11 and 11 at tt, ss_cold and ff_hot against the plan's 10 (kickback_balance in signoff/pending) |
| rt_temperature.txt | the threshold at ss_cold with Rt's segments lengthened to its body resistance at 0 C on the high resistor corner, 1.067 times (make rt-temperature) | 3.35 to 4.29 mV over 20 samples, against 3.24 to 4.19 mV with Rt unmoved in CI; trim_settling 0.048 to 0.114 mV |
| rt_hot_decode.txt | decode at ff_hot with Rt's segments shortened to its body resistance at 70 C on the low resistor corner, 0.90 times (make rt-hot-decode) | no bit error at either clock phase, code 22, release 0.153 mV, as with Rt unmoved |
| decode_progress.md | make decode with its progress lines against the batch runs at tt | the same figures, samples and iteration counts |
| release_sweep_tt.txt, release_sweep_ss_cold_ff_hot.txt | decode over 20 mismatch samples at each corner, with the row release_mismatch (make release-sweep); the first record is of a run whose row took samples at tt alone | release met in all 60 samples: 0.0002 to 0.37 mV at tt, 0.013 to 0.73 mV at ss_cold (sample 7 the worst), 0.17 to 0.53 mV at ff_hot; no bit error in any sample |
| mismatch_decode.txt | decode over 20 mismatch samples at ss_cold, where the release was worst (make mismatch-decode) | no bit error in any sample, at either clock phase; the same figures as the sweep at ss_cold |
| crossings.txt | s11, stability, calibration, supply and start-up at ss, 0 C with the passives low, at ff, 70 C, 1.62 V and at ss, 70 C, 1.62 V with them high, and decode at the two hot ones (make crossings) | every row met; release 0.14 and 0.12 mV, start-up 545 us at worst |
| rt_noise.txt | a noise run of Rt alone (make rt-noise) | the body of res_xhigh_po makes no noise in .noise: 1.9 nV/rtHz at Rt's node against 223 nV/rtHz of thermal noise |
| front_end_schematic.txt | decode and s11 on the schematic estimate, with the detector's and amplifier's wire loads put back (command in the record) | the schematic side of the drawn core's comparison above |
| threshold_search.md | the threshold testbench's staircase against its search from the operating point, on the same 40 samples | every sample reads 0.10 to 0.50 mV higher from the operating point; the staircase was biased low by its own history |

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make decode` | the main job: builds the leaf netlists, the layouts and the logic, then runs the receiver on the wake pattern at typical, printing the simulated time of its runs every 20 s and then the decoded bits |
| `make check` | the tests: regenerated files against the committed ones, the procedure's, measurement code's and cost report's tests, the layouts of the drawn blocks, then `signoff run` of every configuration in signoff/ |

.ci/run installs the Debian packages that these use (make, tcl, tcllib), calls `make check` and prints the cost report, the flow's figures with its wall time, and signoff/pending.

| target | what it does |
|---|---|
| `make layout` | runs Magic on the five scripts layout/CELL.tcl, which write build/layout/CELL.gds |
| `make layout-plots` | renders doc/CELL_layout.png from those GDS files with KLayout (layout/render.py) |
| `make model` | compiles model/chain.va with OpenVAF into build/model/chain.osdi, which the model testbench loads |
| `make rtl` | runs the logic's own testbench and its reset test in Icarus (benches/rtl.tcl) |
| `make flow` | runs the OpenROAD flow on the logic (flow/run.tcl), with its results in build/flow/ |
| `make datasheet-plots` | runs the model testbench at tt and the s11 testbench at every corner with `signoff sim`, then draws doc/missed_wake.png and doc/s11_band.png through ngspice's gnuplot command (tcl/datasheet_plots.tcl); needs Debian's gnuplot-nox, which .ci/run does not install because CI draws no plot |
| `make match` | writes benches/rf_match.inc again from the detector's schematic with its estimated wire loads put back; the match is frozen at that estimate, so this must give the committed file |

Sweeps too long for CI are make targets whose records are committed under doc/records/. Alone on 8 cores, `make release-sweep` took 75 minutes for ss_cold and ff_hot, and `make mismatch-decode` 43 minutes.

| target | runs |
|---|---|
| `make release-sweep` | the decode testbench over 20 mismatch samples at the corners of RELEASE_CORNERS (all three by default) |
| `make mismatch-decode` | the decode testbench over 20 mismatch samples at MISMATCH_CORNER, by default ss_cold, where the release sweep was worst |
| `make crossings` | each block's shortest testbench at the crossings of sweeps/tidewake-crossings.toml, and decode at the hot ones |
| `make rt-temperature` | the threshold testbench at ss_cold with Rt drawn at its value at 0 C |
| `make rt-hot-decode` | the decode testbench at ff_hot with Rt drawn at its value at 70 C |
| `make rt-noise` | the noise run of Rt alone |
| `make kickback` | the comparator's kick on amp_out and ref_in and the calibrated flip code at every corner |

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in $PYTHON_EXE for the plots), Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts in $FLOW_HOME, tclsh with tcllib, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Sources

| path | content |
|---|---|
| xschem/*.sch | the five leaf cells, drawn in xschem, each device with the reason for its size |
| tcl/rfmos.tcl | the multifinger diffusion and gate-resistance procedure |
| tcl/rf_devices.tcl | RF device sizes, read by the detector leaf and the receiver script |
| tcl/receiver.tcl, tcl/receiver.spice | the receiver level and the netlist that it writes |
| tcl/match.tcl, benches/rf_match.inc | the off-core match, computed once from the detector's input admittance at typical on the schematic estimate, and frozen |
| layout/detector.tcl, amplifier.tcl, comparator.tcl, trim_dac.tcl, bias_mirrors.tcl | the five drawn blocks, as Magic scripts that place the kit's device, resistor and MIM generators |
| layout/primitives.tcl | the drawing procedures that the block scripts share: rectangles, vias, track channels, transistor rows and MIM rows |
| layout/render.py | the KLayout script that renders a drawn block to PNG |
| rtl/calibration.sv | the start-up calibration logic |
| rtl/calibration_tb.sv, rtl/reset_tb.sv | the logic's self-checking testbench and its reset test |
| model/chain.va | the chain model in Verilog-A for OpenVAF |
| flow/ | the logic's OpenROAD configuration, constraints, flow script and timing report script |
| tcl/datasheet_plots.tcl | the script that draws the datasheet's plots |
| benches/ | the testbenches named after the rows, the d_cosim wrapper of the logic, the deck runner (bench.tcl), the bit, threshold and missed-wake judging (measure.tcl) and the cost report (cost.tcl, cpu_time.tcl) |
| signoff/ | the sign-off configurations (tidewake.toml for the receiver, and one for each drawn block alone: detector, amplifier, comparator, trim_dac and bias_mirrors), the copy of the locked limits and the pending list |
| sweeps/ | the configurations of the sweeps outside CI, each the whole configuration plus its own rows, corners or testbench, the noise deck of Rt and the kickback deck |
| tests/ | tests of the procedure, of the measurement code and of the cost report, with their cases, and the patches of the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review, the design failures, the records of the sweeps outside CI, the layout pictures and the datasheet's plots |

## Testbench conditions

Every testbench feeds the receiver from `.param vdd`, draws the 20 nA reference from the supply and drives the clock through 1 kohm. The decode, calibration, supply and threshold testbenches run the clock at 1 MHz with 5 ns edges, and the others hold it low. The decode testbench runs the calibration deck first, which gives the calibration rows (cycles from start to done and the saturated flag) and the code, and then decodes with that code set from the operating point, once with the sample nearest mid-bit 1.55 us into each bit and once at 2.45 us, each record ending once its last decision is read. The early record also gives the release row and the detector step at -45 dBm, det_out averaged over the last clock period of the lead and of the first bit. The calibration deck ends 3.5 us after done. The supply testbench averages the supply current over 5 to 15 us with the clock running, and the start-up testbench ramps the supply and the reference together over 10 us, so that its record of 1.3 ms starts from a discharged chip, and holds the code at 21. The threshold testbench runs a search with the logic in the loop and averages the comparator input difference 12 us after it. It then holds the code found and searches the step at amp_in through 1 nF that flips the comparator by successive approximation, seven trials at 0.05 mV that each start from the operating point, with the step 1.0 us in and decided 0.5 us later. A second search holds the nominal code, in five trials at 0.2 mV. The trim testbench counts the code from 0 to 31, 2 us a code with the clock held, and reads ref_in against ref at the end of each code. The detector's own s11 testbench drives the detector and Rg alone through the frozen match, with the mirror's 75 nA and 0.5 pF on det_out as in the deck that computed the match. The comparator's own testbench drives both inputs through 3.0 Mohm and 46 fF, the extracted amplifier's output impedance at tt, at +/-1.25 mV each about the amplifier's quiescent level from an operating point of the amplifier and mirrors at the corner, with reltol=2e-5, and reads eight decisions of alternating sign. The trim DAC's own testbench holds ref through the replica's Thevenin equivalent (0.57 V and 142 kohm at tt), loads ref_in with the comparator's schematic with its clock held, takes ibias from the mirrors' schematic, and reads ref_in against ref 1 us after each change of 7 to 8 and back and of 15 to 16 and back, each pair from its own operating point, against the value at the end of a 20 us hold. The mirrors' own testbench ramps the supply and the reference together over 10 us, so that it starts from discharged mirrors, with every output held 0.5 V below the supply, and reads each output current against its operating point, with abstol and gmin of 1e-15 and Gear integration for the picoampere output. The search runs keep the logic's input bridges, so that every record has the same breakpoints (doc/failures.md, Testbenches). The model testbench runs the receiver level with the clock held low and the nominal code: an operating point, AC runs at 915 MHz and from det_out, driven there by a current, and .noise of amp_out against ref_in with the Sparse solver; then a -60 dBm burst from 0.05 to 0.65 us, read over its last 100 ns and again 0.23 us after the carrier stops, and a -45 dBm burst to 0.85 us, both at the 50 ps step limit. ngspice's devices are silent in transient, so no figure here includes noise except the model's missed-wake estimate, which takes it from .noise.
