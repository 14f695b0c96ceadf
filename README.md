# tidewake

tidewake is an always-on 915 MHz OOK wake-up receiver IP in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C) for an industrial sensor node on a coin cell. It decodes a wake pattern at -45 dBm on about 2.2 uW and trims its own threshold each time it powers up.

The carrier arrives from a 50 ohm source through an off-core L-match with an inductor Q of 30. A subthreshold NMOS square-law detector turns it into a baseband step, a capacitively coupled current-reuse inverter amplifies that step by 20, and a StrongARM comparator clocked at 1 MHz compares it with a reference that a matched replica of the amplifier holds at the quiescent level. A 5-bit binary-weighted current DAC shifts the reference through Rt, and the calibration logic sets its code by a successive-approximation search at power-up. Cascoded mirrors copy the 20 nA bench reference to every block.

```
50 ohm -- Cs --+-- rf_in -- Rg -- detector -- det_out -- amplifier -- amp_out ------> comparator --> data
               L (Q 30)                                   replica --- ref -- Rt -- ref_in --^      ^ clk 1 MHz
               +-- rf_bias                                                   ^ trim DAC <-- calibration logic
               bias mirrors (iref 20 nA) --> detector, amplifier, replica, trim DAC
```

Every multifinger RF device takes its drain and source areas, perimeters and gate resistance from the Tcl procedure `rfmos` (tcl/rfmos.tcl), which applies the shared-diffusion rule by finger count. The detector leaf calls it through xschem's tcleval(), and the receiver level puts its gate resistance in series with the detector gate, so the schematic carries what layout will do to the match.

## Results

All figures come from `signoff run` of the three configurations in the CI run of 2026-12-26 on a clean clone of commit 3aea927. The rows that were there before gave the same figures as the CI run on be6e81c. The chain model's figures moved from those of the CI runs on 3e2b888, 249b2d0 and b26baf7 when its testbench stopped splitting the receiver level (doc/failures.md, Chain model); every other figure of those runs is the same. doc/datasheet.md gathers them by function, with the view of each. The detector and the amplifier are simulated from their capacitance-only extraction in every row, and the comparator, trim DAC and bias mirrors from their schematics with estimated wire loads. Threshold figures cover 20 mismatch samples at each listed corner. The extracted netlists put the devices in another order, so the mismatch samples are a new draw of the same distribution.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: bit errors, 101 at -45 dBm, both clock phases | 0 | 0 | 0 | 0 |
| threshold after trim at the amplifier input, from the operating point at the calibrated code | 1.5 to 4.5 mV | 2.89 to 3.44 mV, mean 3.23 mV | 3.39 to 3.95 mV, mean 3.59 mV | |
| threshold before trim, mean and sigma (stretch) | 3 sigma within 4.5 mV | 2.96 mV, 0.80 mV (missed) | 3.30 mV, 0.84 mV (missed) | |
| calibration cycles, start to done | 100 | 28 | 28 | 28 |
| S11 at 915 MHz, extracted detector | -8 dB (stretch -12 dB at tt) | -22.9 dB | -21.2 dB | -25.7 dB |
| analog power, clock running | 6 uW | 2.22 uW | | |
| analog supply current, clock running | 6 uA | | | 1.35 uA |
| amplifier loop phase margin | 45 deg | 104.7 deg | 104.7 deg | 103.7 deg |
| start-up from a 10 us supply ramp: the latest of amp_out, ref and the comparator input difference | 1000 us | 511 us | 811 us | 320 us |
| chain model's detector step at -45 dBm against the transistors' | 15% | 1.51% | | |
| missed wake of the 8-bit pattern at -52 dBm, model and noise from .noise (stretch) | 1000 ppm | 2.3e-8 ppm | | |
| failures of the logic's own testbench | 0 | 0 | | |
| logic outputs unknown after reset | 0 | 0 | | |
| worst setup slack of the routed logic, slow and fast libraries, 5% derate | 0 ns | 300.07 ns | | |
| worst hold slack of the routed logic | 0 ns | 0.211 ns | | |
| detailed-routing violations of the logic | 0 | 0 | | |

The configuration adds rows of its own (doc/design_review.rst). The same run gave:

| project row | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_settling: comparator input difference 12 us after the search against the operating point at the code found, at the amplifier input | 0.15 mV | 67 to 92 uV | 22 to 62 uV | |
| calibration_range: the logic's saturated flag after the search, nominal devices | 0 | 0 | 0 | 0 |
| trim_steps: smallest step between adjacent trim codes, in mean steps | at least 0.5 | 0.989 | 0.985 | 0.991 |
| release: amp_out 1.5 us after the carrier of a -45 dBm bit stops, against the carrier-off lead, at the amplifier input | 0.75 mV | 0.014 mV | 0.333 mV | 0.171 mV |
| startup_output: amp_out within 2 mV of its operating point | 1000 us | 511 us | 811 us | 320 us |
| startup_reference: ref within 2 mV of its operating point | 1000 us | 218 us | 330 us | 174 us |

The release is the size of the difference from the lead, so a reading near zero, as at tt, means that amp_out is back at its lead level 1.5 us after the carrier stops.

The same run printed these design figures beside the rows.

| figure | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| amplifier closed-loop gain at 100 kHz | 19.71 | 19.56 | 19.86 | stability |
| amplifier open-loop gain at 10 kHz | 747 | 729 | 731 | stability |
| amplifier bandwidth | 1.10 MHz | 1.15 MHz | 1.02 MHz | stability |
| amplifier high-pass corner | 2.43 kHz | 1.58 kHz | 3.71 kHz | stability |
| amplifier quiescent output | 0.576 V | 0.616 V | 0.527 V | stability |
| detector input capacitance at rf_gate | 9.55 fF | 9.51 fF | 9.59 fF | s11 |
| detector step at -45 dBm through the match, loaded by the amplifier | 29.5 mV | 34.1 mV | 24.3 mV | decode |
| calibrated trim code without mismatch | 21 | 21 | 21 | decode |
| trim step at the comparator | 5.75 mV | 6.39 mV | 5.08 mV | trim |
| S11 at 902 and 928 MHz | -9.8, -7.3 dB | -10.1, -7.0 dB | -9.3, -7.6 dB | s11 |
| noise at the amplifier input, 1 kHz to 1 MHz | 0.33 mV | | | model |

All three configurations give SIGNOFF PASS. The receiver's meets every binding row, and its two stretch rows print as met (S11 at tt, the missed wake) and missed (the threshold before trim, after three attempts in doc/records/threshold_untrimmed_attempts.md). The detector's and the amplifier's configurations add zero DRC errors, an LVS match and their rows met (S11 -21.2 dB at worst, phase margin 103.7 deg at worst). All four planted faults are caught. signoff/pending lists the stretch row missed and every plan budget or check outside the simulator that is not met, with its reason, and CI prints it.

### Chain model, logic and flow

model/chain.va describes the chain for OpenVAF in four continuous blocks: the match's gain, the detector's own law det_out = vq - vl ln(1 + (I0(A/vn) - 1)/k) through its release pole, the amplifier's gain band-passed between its corners, and a tanh comparator. benches/model.tcl takes every parameter from transistor runs of the corner it runs: an operating point and AC runs of the front end with the amplifier's input as its load, and two 915 MHz bursts at -60 and -45 dBm with the clock held. Only the share of the gate amplitude that reaches the channel is set, from the -60 dBm burst; the model then reads 28.50 mV at -45 dBm against the transistors' 28.93 mV on the same burst. The same testbench runs the 8-bit pattern 10110010 through the model from -60 to -40 dBm and turns the samples at 1.55 and 2.45 us into bits into the missed-wake curve of the datasheet, with the noise at the comparator input from .noise (0.35 mV at the amplifier input, Rt's thermal noise added by hand).

rtl/calibration_tb.sv checks the logic around a behavioural comparator and DAC at flip codes 0, 1, 10, 20, 21 and 31, with one vote flipped near the flip code, start during reset and a reset during a search; each search takes 28 cycles. rtl/reset_tb.sv counts unknown outputs after reset. flow/run.tcl runs the kit's stock OpenROAD flow on sky130hd at 1 MHz with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries as its corners and a 5% derate, then times the routed design one library at a time: 155 cells on 4,414 um^2, setup slack 300.30 and 300.07 ns, hold slack 0.702 and 0.211 ns, no routing violation, and 0.74 nW of leakage at tt (1.29 nW at ff -40 C, 1.93 uW at ff 100 C). The fast library's 1.95 V stands in for 1.98 V. The flow took 79 s of wall time in CI.

The two planted faults of this part, both caught: the replica cascode strapped drain to source in the detector's layout (tests/faults/replica_cascode_shorted.patch) leaves the input device 40 mV of rest drain-source voltage, and the model then misses the transistors by 64% at -45 dBm; the margin added without its clamp (tests/faults/margin_without_clamp.patch) wraps flip codes 21 and 31 to codes 0 and 10, which the logic's testbench counts as 2 failures.

### Drawn core

The detector and the amplifier are drawn by layout/detector.tcl and layout/amplifier.tcl, which place the kit's Magic device and MIM generators.

![detector layout](doc/detector_layout.png)
![amplifier layout](doc/amplifier_layout.png)

- Detector. The input device is one 7-finger device whose own strips are shared, with x on the odd strips, so drain and source each take one outer and three inner strips as tcl/rfmos.tcl counts them. Its cascode and the bias replica pair stand in the same row and orientation, with a dummy at each end. The 26 PMOS units are interleaved in one row (MPD, MPS, MPB, MPR repeated) with end dummies. rf_gate enters on the row's edge and runs about 2.3 um on metal 2. The 10 pF decoupling capacitor under the rows is a 3 x 3 array of 23.3 um MIM units, because the kit's generator stops at 30 um.
- Amplifier. The main and replica units alternate in their PMOS rows, and the NMOS halves sit symmetric about the row's centre. The 20 Cin units and Cf form one array with Cf at its centre and a ring of 24 dummy units. amp_out runs on two short metal 4 spines with empty tracks beside it, and the timer's nets keep clear of gn, gp and the picoampere feedback nodes.

The specification asks how far the schematic estimates of the detector's gate capacitance and conversion gain lie from extraction. The schematic estimate is the schematic with its estimated wire loads (2 fF on rf_gate, x and vcas), the view that the match was computed and frozen from (doc/records/front_end_schematic.txt). The extraction is that of the CI run above.

| figure | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input capacitance at rf_gate (s11 testbench) | schematic estimate | 8.98 fF | 8.97 fF | 9.00 fF |
| | extracted | 9.55 fF | 9.51 fF | 9.59 fF |
| | difference | +0.57 fF | +0.54 fF | +0.59 fF |
| detector step at -45 dBm through the match, loaded by the amplifier (decode testbench) | schematic estimate | 30.1 mV | 32.9 mV | 25.8 mV |
| | extracted | 29.5 mV | 34.1 mV | 24.3 mV |
| | difference | -2.2% | +3.6% | -5.8% |

The extracted input capacitance lies 0.6 fF above the 8.96 fF that the match was tuned to, well inside the +/-2.5 fF of the stretch row's window. The extracted wiring of rf_gate, 2.6 fF against the 2 fF estimate (signoff extract of the detector), is about the whole difference. The areas of the input device's strips come out 8% larger than the procedure counts, because the kit's generator draws contacts further from the gate than the licon rules that the procedure uses (rfmos_generator_strips in signoff/pending).

The sizes are the bounding boxes of the GDS that `make layout` writes, the same in every CI run since be6e81c.

| drawn cell | size | area |
|---|---|---|
| detector | 78.0 x 87.7 um | 6,838 um^2 |
| amplifier | 88.0 x 132.6 um | 11,665 um^2 |
| core (the two drawn cells) | | 18,503 um^2 |

The two planted faults of this part are caught in the same run. In scratch runs with each patch applied, rf_gate routed about 79 um up the detector's edge under the decoupling capacitor (tests/faults/rf_gate_long_route.patch) put the input capacitance at 21.7 fF and S11 at -2 dB at every corner, and the trim DAC's most significant steering pair swapped (tests/faults/trim_dac_swapped_steering.patch) made the code step back by 15.8 mean steps from 15 to 16.

### Sign-off cost

Every ngspice run counts its Newton iterations (`.option acct`, or `rusage` in a control block) and its CPU time, and `.ci/run` prints them for every run, then their sums per testbench, through benches/cost.tcl. CI fails when a count is missing, when all runs together pass 7,500,000 iterations or when one run passes 800,000.

| testbench | runs | iterations | largest run | CPU |
|---|---|---|---|---|
| decode | 9 | 4,199,852 | 705,335 | 2,738 s |
| threshold | 120 | 2,750,625 | 39,457 | 1,829 s |
| model, and its planted fault | 14 | 223,667 | 54,754 | 142 s |
| calibration | 3 | 154,133 | 61,036 | 112 s |
| startup | 3 | 42,405 | 14,363 | 37 s |
| supply | 2 | 33,879 | 18,211 | 25 s |
| trim, and its planted fault | 6 | 31,647 | 5,486 | 26 s |
| s11 and stability, in the receiver and in the drawn blocks' own configurations, with the layout fault | 15 | 11,454 | 2,076 | 14 s |
| all | 172 | 7,447,662 | 705,335 | 4,921 s |

These are the counts of the same CI run, alone on 8 cores, whose wall time was 930 s. Iterations repeat from run to run, while CPU time grows with the load. The model's two 915 MHz bursts cost about 101,000 iterations and its planted fault as much again, so the supply record was cut to 15 us and the start-up record to 1.3 ms (doc/failures.md, Chain model). That leaves 52,338 iterations of the budget. The logic's testbench and the flow run no ngspice.

### Sweeps outside CI

The make targets below run configurations of sweeps/ through `signoff sim` and keep their output in doc/records/, misses too. The release, mismatch, crossing and Rt records were made before the detector and amplifier were drawn, on the schematic netlists with the first comparator; their targets now run on the extraction and have not been run again.

| record | what was run | result |
|---|---|---|
| release_sweep_tt.txt, release_sweep_ss_cold_ff_hot.txt | decode over 20 mismatch samples at each corner, with the row release_mismatch (make release-sweep); the first record is of a run whose row took samples at tt alone | release met in all 60 samples: 0.0002 to 0.37 mV at tt, 0.013 to 0.73 mV at ss_cold (sample 7 the worst), 0.17 to 0.53 mV at ff_hot; no bit error in any sample |
| mismatch_decode.txt | decode over 20 mismatch samples at ss_cold, where the release was worst (make mismatch-decode) | no bit error in any sample, at either clock phase; the same figures as the sweep at ss_cold |
| crossings.txt | s11, stability, calibration, supply and start-up at ss, 0 C with the passives low, at ff, 70 C, 1.62 V and at ss, 70 C, 1.62 V with them high, and decode at the two hot ones (make crossings) | every row met; release 0.14 and 0.12 mV, start-up 545 us at worst |
| rt_temperature.txt | the threshold at ss_cold with Rt lengthened to its body resistance at 0 C from the kit's model, 1.067 times (make rt-temperature) | 3.35 to 4.40 mV over 20 samples, against 3.05 to 4.05 mV with Rt unmoved |
| rt_noise.txt | a noise run of Rt alone (make rt-noise) | the body of res_xhigh_po makes no noise in .noise: 1.9 nV/rtHz at Rt's node against 223 nV/rtHz of thermal noise |
| kickback.txt | the comparator's kick on amp_out and ref_in and the calibration at every corner, extracted (make kickback) | kicks of 7 to 53 mV on amp_out and 5 to 37 mV on ref_in; with the 3.5 x 3.5 um MIM on ref_in the flip code is 10, the ideal, at every corner |
| front_end_schematic.txt | decode and s11 on the schematic estimate, with the detector's and amplifier's wire loads put back (command in the record) | the schematic side of the drawn core's comparison above |
| threshold_search.md | the threshold testbench's staircase against its search from the operating point, on the same 40 samples | every sample reads 0.10 to 0.50 mV higher from the operating point; the staircase was biased low by its own history |

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make decode` | the main job: builds the leaf netlists and the logic, then runs the receiver on the wake pattern at typical and prints the decoded bits |
| `make check` | the tests: regenerated files against the committed ones, the procedure's, measurement code's and cost report's tests, the layouts of the drawn blocks, then `signoff run` of every configuration in signoff/ |

.ci/run installs the Debian packages that these use (make, tcl, tcllib), calls `make check` and prints the cost report, the flow's figures with its wall time, and signoff/pending.

| target | what it does |
|---|---|
| `make layout` | runs Magic on layout/detector.tcl and layout/amplifier.tcl, which write build/layout/detector.gds and amplifier.gds |
| `make layout-plots` | renders doc/detector_layout.png and doc/amplifier_layout.png from those GDS files with KLayout (layout/render.py) |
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
| `make rt-temperature` | the threshold testbench at ss_cold with Rt moved to 0 C |
| `make rt-noise` | the noise run of Rt alone |
| `make kickback` | the comparator's kick on amp_out and ref_in and the calibrated flip code at every corner, for the balancing MIM on ref_in |

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in $PYTHON_EXE for the plots), Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts in $FLOW_HOME, tclsh with tcllib, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Sources

| path | content |
|---|---|
| xschem/*.sch | the five leaf cells, drawn in xschem, each device with the reason for its size |
| tcl/rfmos.tcl | the multifinger diffusion and gate-resistance procedure |
| tcl/rf_devices.tcl | RF device sizes, read by the detector leaf and the receiver script |
| tcl/receiver.tcl, tcl/receiver.spice | the receiver level and the netlist that it writes |
| tcl/match.tcl, benches/rf_match.inc | the off-core match, computed once from the detector's input admittance at typical on the schematic estimate, and frozen |
| layout/detector.tcl, layout/amplifier.tcl | the two drawn blocks, as Magic scripts that place the kit's device and MIM generators |
| layout/render.py | the KLayout script that renders a drawn block to PNG |
| rtl/calibration.sv | the start-up calibration logic |
| rtl/calibration_tb.sv, rtl/reset_tb.sv | the logic's self-checking testbench and its reset test |
| model/chain.va | the chain model in Verilog-A for OpenVAF |
| flow/ | the logic's OpenROAD configuration, constraints, flow script and timing report script |
| tcl/datasheet_plots.tcl | the script that draws the datasheet's plots |
| benches/ | the testbenches named after the rows, the d_cosim wrapper of the logic, the deck runner (bench.tcl), the bit, threshold and missed-wake judging (measure.tcl) and the cost report (cost.tcl, cpu_time.tcl) |
| signoff/ | the sign-off configurations (tidewake.toml for the receiver, detector.toml and amplifier.toml for the drawn blocks alone), the copy of the locked limits and the pending list |
| sweeps/ | the configurations of the sweeps outside CI, each the whole configuration plus its own rows, corners or testbench, the noise deck of Rt and the kickback deck |
| tests/ | tests of the procedure, of the measurement code and of the cost report, with their cases, and the patches of the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review, the design failures, the records of the sweeps outside CI, the layout pictures and the datasheet's plots |

## Testbench conditions

Every testbench feeds the receiver from `.param vdd`, drives the clock at 1 MHz with 5 ns edges through 1 kohm, and draws the 20 nA reference from the supply. The decode testbench runs the calibration testbench first and then decodes with that code set from the operating point, once with the sample nearest mid-bit 1.55 us into each bit and once at 2.45 us, each record ending once its last decision is read. The early record also gives the release row and the detector step at -45 dBm, det_out averaged over the last clock period of the lead and of the first bit. The calibration testbench ends 3.5 us after done. The supply testbench averages the supply current over 5 to 15 us with the clock running, and the start-up testbench records 1.3 ms from the supply ramp. The threshold testbench runs a search with the logic in the loop and averages the comparator input difference 12 us after it. It then holds the code found and searches the step at amp_in through 1 nF that flips the comparator by successive approximation, seven trials at 0.05 mV that each start from the operating point, with the step 1.0 us in and decided 0.5 us later. A second search holds the nominal code, in five trials at 0.2 mV. The trim testbench counts the code from 0 to 31, 2 us a code with the clock held, and reads ref_in against ref at the end of each code. The detector's own s11 testbench drives the detector and Rg alone through the frozen match, with the mirror's 75 nA and 0.5 pF on det_out as in the deck that computed the match. The search runs keep the logic's input bridges, so that every record has the same breakpoints (doc/failures.md, Testbenches). The model testbench runs the receiver level with the clock held low and the nominal code: an operating point, AC runs at 915 MHz and from det_out, driven there by a current, and .noise of amp_out against ref_in with the Sparse solver; then a -60 dBm burst from 0.05 to 0.65 us, read over its last 100 ns and again 0.23 us after the carrier stops, and a -45 dBm burst to 0.85 us, both at the 50 ps step limit. ngspice's devices are silent in transient, so no figure here includes noise except the model's missed-wake estimate, which takes it from .noise.
