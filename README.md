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

All figures come from `signoff run signoff/tidewake.toml` in the CI run of 2026-12-25 on a clean clone of commit 56a2c9e, on the schematic netlists with estimated wire loads, with the margin of 11 codes. No block is drawn yet, so nothing here is extracted. Threshold figures cover 20 mismatch samples at each listed corner. The leaves were redrawn in this revision, which put their devices in another netlist order, so the mismatch samples are a new draw of the same distribution (doc/failures.md, Testbenches).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: bit errors, 101 at -45 dBm, both clock phases | 0 | 0 | 0 | 0 |
| threshold after trim at the amplifier input, from the operating point at the calibrated code | 1.5 to 4.5 mV | 2.70 to 3.60 mV, mean 3.10 mV | 3.05 to 4.05 mV, mean 3.45 mV | |
| threshold before trim, mean and sigma (stretch) | 3 sigma within 4.5 mV | 3.14 mV, 1.33 mV (missed) | 3.41 mV, 1.34 mV (missed) | |
| calibration cycles, start to done | 100 | 28 | 28 | 28 |
| S11 at 915 MHz | -8 dB (stretch -12 dB at tt) | -52.1 dB | -33.0 dB | -33.5 dB |
| analog power, clock running | 6 uW | 2.21 uW | | |
| analog supply current, clock running | 6 uA | | | 1.34 uA |
| amplifier loop phase margin | 45 deg | 102.1 deg | 101.2 deg | 102.1 deg |
| start-up from a 10 us supply ramp: the latest of amp_out, ref and the comparator input difference | 1000 us | 406 us | 643 us | 275 us |

The configuration adds rows of its own (doc/design_review.rst). The same run gave:

| project row | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_settling: comparator input difference 12 us after the search against the operating point at the code found, at the amplifier input | 0.15 mV | 20 to 41 uV | 2 to 35 uV | |
| release: amp_out 1.5 us after the carrier of a -45 dBm bit stops, against the carrier-off lead, at the amplifier input | 0.75 mV | 0.19 mV | 0.10 mV | 0.26 mV |
| startup_output: amp_out within 2 mV of its operating point | 1000 us | 406 us | 643 us | 275 us |
| startup_reference: ref within 2 mV of its operating point | 1000 us | 191 us | 292 us | 150 us |

The same run printed these design figures beside the rows.

| figure | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| amplifier closed-loop gain at 100 kHz | 20.07 | 19.82 | 20.38 | stability |
| amplifier open-loop gain at 10 kHz | 712 | 715 | 676 | stability |
| amplifier bandwidth | 1.71 MHz | 1.73 MHz | 1.64 MHz | stability |
| amplifier high-pass corner | 2.43 kHz | 1.53 kHz | 3.88 kHz | stability |
| amplifier quiescent output | 0.577 V | 0.617 V | 0.527 V | stability |
| detector input capacitance at rf_gate | 8.98 fF | 8.97 fF | 9.00 fF | s11 |
| detector step at -52 dBm, loaded by the amplifier | 7.16 mV | 7.94 mV | 6.00 mV | decode |
| calibrated trim code without mismatch | 22 | 22 | 22 | decode |

The verdict of that run is SIGNOFF OPEN: every binding row that has a testbench is met, and the rows of the chain model, the logic's own testbench and its flow are open. signoff/pending lists every open item with its reason, and CI prints it.

### Sign-off cost

Every ngspice run counts its Newton iterations (`.option acct`, or `rusage` in a control block) and its CPU time, and `.ci/run` prints them for every run, then their sums per testbench, through benches/cost.tcl. CI fails when a count is missing, when all runs together pass 7,500,000 iterations or when one run passes 800,000.

| testbench | runs | iterations | largest run | CPU |
|---|---|---|---|---|
| decode | 12 | 4,455,701 | 713,513 | 2,323 s |
| threshold | 120 | 2,527,034 | 35,625 | 1,336 s |
| calibration | 3 | 149,438 | 53,702 | 86 s |
| startup | 3 | 63,717 | 21,381 | 38 s |
| supply | 2 | 44,185 | 22,290 | 26 s |
| s11, stability and the match | 7 | 5,801 | 1,686 | 10 s |
| all | 147 | 7,245,876 | 713,513 | 3,819 s |

These are the counts of the CI run of 2026-12-25 on a clean clone of commit b44b495, alone on 8 cores, whose wall time was 618 s; its rows gave the same figures as the run above. Iterations repeat from run to run, while CPU time grows with the load: the run on 56a2c9e, which shared the machine with the release sweep, took 4,066 s of CPU.

### Sweeps outside CI

The make targets below run configurations of sweeps/ through `signoff sim` and keep their output in doc/records/, misses too.

| record | what was run | result |
|---|---|---|
| release_sweep_tt.txt, release_sweep_ss_cold_ff_hot.txt | decode over 20 mismatch samples at each corner, with the row release_mismatch (make release-sweep); the first record is of a run whose row took samples at tt alone | release met in all 60 samples: 0.0002 to 0.37 mV at tt, 0.013 to 0.73 mV at ss_cold (sample 7 the worst), 0.17 to 0.53 mV at ff_hot; no bit error in any sample |
| mismatch_decode.txt | decode over 20 mismatch samples at ss_cold, where the release was worst (make mismatch-decode) | no bit error in any sample, at either clock phase; the same figures as the sweep at ss_cold |
| crossings.txt | s11, stability, calibration, supply and start-up at ss, 0 C with the passives low, at ff, 70 C, 1.62 V and at ss, 70 C, 1.62 V with them high, and decode at the two hot ones (make crossings) | every row met; release 0.14 and 0.12 mV, start-up 545 us at worst |
| rt_temperature.txt | the threshold at ss_cold with Rt lengthened to its body resistance at 0 C from the kit's model, 1.067 times (make rt-temperature) | 3.35 to 4.40 mV over 20 samples, against 3.05 to 4.05 mV with Rt unmoved |
| rt_noise.txt | a noise run of Rt alone (make rt-noise) | the body of res_xhigh_po makes no noise in .noise: 1.9 nV/rtHz at Rt's node against 223 nV/rtHz of thermal noise |
| threshold_search.md | the threshold testbench's staircase against its search from the operating point, on the same 40 samples | every sample reads 0.10 to 0.50 mV higher from the operating point; the staircase was biased low by its own history |

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make decode` | the main job: builds the leaf netlists and the logic, then runs the receiver on the wake pattern at typical and prints the decoded bits |
| `make check` | the tests: regenerated files against the committed ones, the procedure's, measurement code's and cost report's tests, the layouts of the drawn blocks, then `signoff run` of every configuration in signoff/ |

.ci/run installs the Debian packages that these use (make, tcl, tcllib), calls `make check` and prints the cost report and signoff/pending.

| target | what it does |
|---|---|
| `make layout` | runs Magic on layout/detector.tcl and layout/amplifier.tcl, which write build/layout/detector.gds and amplifier.gds |
| `make layout-plots` | renders doc/detector_layout.png and doc/amplifier_layout.png from those GDS files with KLayout (layout/render.py) |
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

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in $PYTHON_EXE for the plots), Icarus Verilog, tclsh with tcllib, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
| benches/ | the testbenches named after the rows, the d_cosim wrapper of the logic, the deck runner (bench.tcl), the bit and threshold judging (measure.tcl) and the cost report (cost.tcl, cpu_time.tcl) |
| signoff/ | the sign-off configurations (tidewake.toml for the receiver, detector.toml and amplifier.toml for the drawn blocks alone), the copy of the locked limits and the pending list |
| sweeps/ | the configurations of the sweeps outside CI, each the whole configuration plus its own rows, corners or testbench, the noise deck of Rt and the kickback deck |
| tests/ | tests of the procedure, of the measurement code and of the cost report, with their cases, and the patches of the planted faults (tests/faults/) |
| doc/ | the design review, the design failures, the records of the sweeps outside CI and the layout pictures |

## Testbench conditions

Every testbench feeds the receiver from `.param vdd`, drives the clock at 1 MHz with 5 ns edges through 1 kohm, and draws the 20 nA reference from the supply. The decode testbench runs the calibration testbench first and then decodes with that code set from the operating point, once with the sample nearest mid-bit 1.55 us into each bit and once at 2.45 us, each record ending once its last decision is read. The early record also gives the release row, and a short record at -52 dBm beside the calibration gives the detector step. The threshold testbench runs a search with the logic in the loop and averages the comparator input difference 12 us after it. It then holds the code found and searches the step at amp_in through 1 nF that flips the comparator by successive approximation, seven trials that each start from the operating point, with the step 1.0 us in and decided 0.5 us later. A second search holds the nominal code. The search runs keep the logic's input bridges, so that every record has the same breakpoints (doc/failures.md, Testbenches). ngspice's devices are silent in transient, so no figure here includes noise.
