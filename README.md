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

All figures come from `signoff run signoff/tidewake.toml` of 2026-12-25 on the schematic netlists with estimated wire loads, with the margin of 11 codes. No block is drawn yet, so nothing here is extracted. Threshold figures cover 20 mismatch samples at each listed corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: bit errors, 101 at -45 dBm, both clock phases | 0 | 0 | 0 | 0 |
| threshold after trim at the amplifier input, from a fresh operating point at the calibrated code | 1.5 to 4.5 mV | 2.50 to 3.20 mV, mean 2.82 mV | 2.80 to 3.50 mV, mean 3.18 mV | |
| threshold before trim, mean and sigma (stretch) | 3 sigma within 4.5 mV | 2.82 mV, 0.82 mV (missed) | 3.14 mV, 0.86 mV (missed) | |
| calibration cycles, start to done | 100 | 28 | 28 | 28 |
| S11 at 915 MHz | -8 dB (stretch -12 dB at tt) | -52.1 dB | -33.0 dB | -33.5 dB |
| analog power, clock running | 6 uW | 2.21 uW | | |
| analog supply current, clock running | 6 uA | | | 1.33 uA |
| amplifier loop phase margin | 45 deg | 102.1 deg | 101.2 deg | 102.1 deg |
| start-up from a 10 us supply ramp: the latest of amp_out, ref and the comparator input difference | 1000 us | 406 us | 643 us | 275 us |

The configuration adds three rows of its own, from the second reading of the plan (doc/design_review.rst). The same run gave:

| project row | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_settling: comparator input difference, end of the search against a fresh operating point at the code found, at the amplifier input | 0.15 mV | 3 to 22 uV | 4 to 24 uV | |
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
| calibrated trim code without mismatch | 22 | 22 | 22 | decode |

The verdict of that run is SIGNOFF OPEN: every binding row that has a testbench is met, and the rows of the chain model, the logic's own testbench and its flow are open. signoff/pending lists every open item with its reason, and CI prints it.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make decode` | the main job: builds the leaf netlists and the logic, then runs the receiver on the wake pattern at typical and prints the decoded bits |
| `make check` | the tests: regenerated files against the committed ones, the procedure's and the measurement code's tests, then `signoff run` of the whole configuration |

Sweeps too long for CI are make targets whose records are committed under doc/records/, failures too. `make mismatch-decode` runs the decode testbench through `signoff sim` of sweeps/tidewake-mismatch.toml, which adds the row decode_mismatch (decode over 20 mismatch samples at tt) to the whole configuration; it took 43 minutes on 8 cores in the run of 2026-12-25. Its record of 2026-12-25 has the row met, with no bit error in any sample.

.ci/run installs the Debian packages that these use (make, tcl, tcllib, python3) and calls `make check`.

The project needs these tools on PATH: ngspice 45, xschem, Icarus Verilog, tclsh with tcllib, Python 3, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Sources

| path | content |
|---|---|
| xschem/*.sch | the five leaf cells, typed out by xschem/generate/*.py (make schematics), each device with the reason for its size |
| tcl/rfmos.tcl | the multifinger diffusion and gate-resistance procedure |
| tcl/rf_devices.tcl | RF device sizes, read by the detector leaf and the receiver script |
| tcl/receiver.tcl, tcl/receiver.spice | the receiver level and the netlist that it writes |
| tcl/match.tcl, benches/rf_match.inc | the off-core match, computed once from the detector's input admittance at typical |
| rtl/calibration.sv | the start-up calibration logic |
| benches/ | the testbenches named after the rows, and the d_cosim wrapper of the logic |
| tcl/bench.tcl, tcl/measure.tcl | the deck runner and the bit and threshold judging of the command testbenches |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| sweeps/ | the configuration of the recorded sweep outside CI: the whole configuration plus the mismatch decode row |
| tests/ | tests of the procedure and of the measurement code, with their cases |
| doc/ | the design review, the design failures and the records of the sweeps outside CI |

## Testbench conditions

Every testbench feeds the receiver from `.param vdd`, drives the clock at 1 MHz with 5 ns edges through 1 kohm, and draws the 20 nA reference from the supply. The decode testbench runs the calibration testbench first and then decodes with that code set from the operating point, once with the sample nearest mid-bit 1.55 us into each bit and once at 2.45 us. The threshold testbench runs a search with the logic in the loop, then holds the code found from a fresh operating point and applies downward steps at amp_in through 1 nF, each balanced by an opposite pulse of equal area, and takes the smallest step that flips the comparator; a second record does the same at the nominal code. The logic sits idle in the records that hold a code, so that every record has the same breakpoints (doc/failures.md, Testbenches). ngspice's devices are silent in transient, so no figure here includes noise.
