# tidewake datasheet

tidewake is an always-on 915 MHz OOK wake-up receiver IP in SKY130 at 1.8 V. It listens on about 2.3 uW, decodes a 250 kb/s wake pattern at -45 dBm with no bit error at every corner, and trims its own threshold by a successive-approximation search each time it powers up. It is meant for an industrial sensor node on a coin cell, whose main radio is woken by tidewake's data output.

The carrier comes from a 50 ohm antenna port through an L-match outside the core. A subthreshold NMOS detector turns it into a baseband step at det_out, a capacitively coupled current-reuse inverter amplifies that step by 20, and a StrongARM comparator clocked at 1 MHz compares it with a reference held at the amplifier's quiescent level by a matched replica. A 5-bit current DAC shifts the reference through Rt, and the calibration logic sets the DAC's code at power-up so that the threshold sits 3.0 mV above the quiescent level, referred to the amplifier input.

```
50 ohm -- Cs --+-- rf_in -- Rg -- detector -- det_out -- amplifier -- amp_out ------> comparator --> data
               L (Q 30)                                   replica --- ref -- Rt -- ref_in --^      ^ clk 1 MHz
               +-- rf_bias                                                   ^ trim DAC <-- calibration logic
               bias mirrors (iref 20 nA) --> detector, amplifier, replica, trim DAC
```

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | detector gate side of the L-match |
| rf_bias | inout | detector gate bias, the cold end of the match inductor, decoupled by 10 pF inside the core |
| iref | input | 20 nA bias reference, sunk from vdd |
| clk | input | 1 MHz comparator and logic clock |
| trim[4:0] | input | trim DAC code, from the calibration logic |
| data | output | comparator decision, held by its latch for one clock period |
| vdd, vss | supply | 1.8 V analog supply and ground |

The calibration logic (rtl/calibration.sv) is hardened on sky130hd and runs from vdig, which equals vdd.

| port | direction | description |
|---|---|---|
| clk | input | the receiver's 1 MHz clock |
| rst_n | input | asynchronous reset, active low |
| start | input | level, synchronised by two flip-flops; the search starts once after reset |
| comp | input | the receiver's data output, sampled on the falling clock edge |
| trim[4:0] | output | trim code, 21 in reset and after the search the flip code plus 11, clamped at 31 |
| done | output | asserted when the search has finished |
| saturated | output | asserted with done when the flip code is 0 or 21 and above |

The match is Cs = 130.4 fF in series from the port and L = 220.1 nH with 42.2 ohm of loss (Q 30) from rf_in to rf_bias. It was computed once from the detector's input admittance at typical on the schematic estimate and is the same at every corner.

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.80 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| carrier | | 915 MHz | |
| data rate, OOK | | 250 kb/s | |
| clock | | 1 MHz | |
| bias reference iref | | 20 nA | |

The corners below are tt (typical, 1.80 V, 27 C), ss_cold (slow, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (fast, 1.98 V, 70 C, resistors and capacitors low).

## Characteristics

Unless a row says otherwise, the figures come from `signoff run` in the CI run of 2026-12-26 on commit b392852, with all five analog blocks (detector, amplifier, comparator, trim DAC and bias mirrors) simulated from their capacitance-only extraction; the routes between the blocks are estimated wire loads. The view is named in each table.

### Reception

| parameter | condition | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| bit errors | pattern 101 at -45 dBm after a 2 us lead, both clock phases | 0 | 0 | 0 | extracted core |
| detector step at det_out | -45 dBm, loaded by the amplifier | 29.5 mV | 34.1 mV | 24.3 mV | extracted core |
| amplifier closed-loop gain | 100 kHz | 19.94 | 19.75 | 20.14 | extracted core |
| amplifier bandwidth | | 1.04 MHz | 1.09 MHz | 0.96 MHz | extracted core |
| amplifier high-pass corner | | 2.46 kHz | 1.60 kHz | 3.71 kHz | extracted core |
| release after a -45 dBm bit | amp_out 1.5 us after the carrier stops, at the amplifier input | 0.027 mV | 0.396 mV | 0.153 mV | extracted core |
| noise at the amplifier input | .noise, 1 kHz to 1 MHz | 0.33 mV rms | | | extracted core, estimate from .noise |
| missed wake, 8-bit pattern | -52 dBm, threshold 3.0 mV | 2.5e-14 | | | model, noise estimate from .noise |

The detector step is det_out averaged over the last clock period of the first bit against the lead. The noise is that of amp_out against ref_in referred to the amplifier input by the gain, with Rt's thermal noise added by hand because its body makes no noise in ngspice (0.012 mV of the total). The detector makes 59% of the noise power, its thermal and flicker noise in about equal parts, the amplifier 27% and the bias mirrors 13% (a scratch .noise run of the model testbench's deck at tt with ngspice's summary of each device, not committed). The comparator's own noise is not in the estimate, since ngspice has no periodic noise analysis. At -52 dBm the total noise would have to reach 0.83 mV before a wake was missed once in a thousand.

### Missed-wake curve

![missed-wake curve](missed_wake.png)

The curve is that of the chain model (model/chain.va) at tt for the 8-bit pattern 10110010 after a 2 us carrier-off lead. Each bit is read from the model's amplifier output 1.55 us and 2.45 us after it starts, the two ends of the range in which the sample nearest mid-bit can fall, and the worse phase is plotted. A 1 is missed with probability Q((s - theta) / sigma) and a 0 is taken for a 1 with Q((theta - s) / sigma), where s is the sample referred to the amplifier input, theta the threshold and sigma the noise at the comparator input from 10 Hz to 100 MHz with Rt's added, 0.35 mV at the amplifier input. The pattern is missed when any bit is. The threshold is the target of 3.0 mV and the ends of its window, 1.5 and 4.5 mV. With the threshold at 3.0 mV a wake is missed less than once in a million from -52 dBm up, and 8 times in a million at -53 dBm. The plot was made by `make datasheet-plots` on 2026-12-26 on the sources of b392852, whose model run gave the same figures as the CI run.

### Chain model

The model takes every parameter from short transistor runs of the same corner and is compared with the transistors at -45 dBm, where nothing was fitted.

| parameter | tt | source |
|---|---|---|
| input device Id/gm, vn | 36.06 mV | operating point |
| load diode Id/gm, vl | 49.56 mV | operating point |
| diode share of the load current, k | 0.501 | operating point |
| gate amplitude per volt of EMF | 13.32 | AC run through the frozen match |
| release pole | 884 kHz | -60 dBm burst, 0.23 us after the carrier stops |
| share of the gate amplitude at the channel | 0.915 | -60 dBm burst of 0.6 us, 1.065 mV |
| detector step at -45 dBm, transistors | 28.88 mV | 0.8 us burst, last 100 ns |
| detector step at -45 dBm, model | 28.37 mV | same burst |
| difference (limit 15%) | 1.77% | |

The transistors' step in this table is read at the end of a 0.8 us burst, so it lies a few percent under the settled 29.5 mV of the reception table. The model feeds the same burst through its single release pole, while the real detector settles with two time constants of about 0.1 and 0.3 us. The -60 dBm step of about 1 mV sits near the simulator's tolerance on a 1.1 V node, so it reads to about 1% (1.066 and 1.078 mV at reltol of 3e-5 and 1e-5), and the difference at -45 dBm moves with it (doc/failures.md, Chain model).

### Threshold and calibration

| parameter | condition | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| threshold after trim at the amplifier input | 20 mismatch samples, limit 1.5 to 4.5 mV | 2.75 to 3.79 mV, mean 3.21 mV | 3.24 to 4.19 mV, mean 3.64 mV | | extracted core |
| threshold before trim, nominal code 21 | 20 mismatch samples | mean 3.05 mV, sigma 1.16 mV | mean 3.39 mV, sigma 1.18 mV | | extracted core |
| calibrated codes | 20 mismatch samples at each corner | 15 to 28 | 16 to 28 | | extracted core |
| calibration | start to done | 28 cycles | 28 cycles | 28 cycles | extracted core, logic in d_cosim |
| trim step at the comparator | | 5.69 mV | 6.31 mV | 5.04 mV | extracted core |
| start-up | from a discharged chip, supply and reference ramped together over 10 us, clock held low, until amp_out, ref and the comparator input difference stay within 2 mV (signoff sim on ee5acbd) | 667 us | 957 us | 496 us | extracted core |
| settling from power-up until calibrated | start-up, then start and 30 cycles | 697 us | 987 us | 526 us | sum of the two rows above |

Before trim the threshold spreads too far for the window (mean plus 3 sigma is 6.54 and 6.92 mV). After trim every sample lies within 1.2 mV of the target, the mean 0.21 mV above it at tt and 0.64 mV above it at ss_cold. Rt's body loses its temperature coefficient in ngspice; drawn at its value at 0 C on the high resistor corner, the threshold at ss_cold read 3.35 to 4.29 mV (make rt-temperature, doc/records/rt_temperature.txt). The logic cannot tell when the bias has settled, so start must follow the supply by at least the start-up time. A host that holds the clock low until it asserts start, 1 ms after power-up, has a calibrated receiver 1.03 ms after power-up at every corner. With the clock running through start-up, 1 ms is too short at ss_cold, and no testbench here measures how long that host must wait.

### Match

| parameter | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| S11 at 915 MHz (limit -8 dB, -12 dB at tt) | -22.9 dB | -21.2 dB | -25.7 dB | extracted detector |
| S11 at 902 MHz | -9.8 dB | -10.1 dB | -9.3 dB | extracted detector |
| S11 at 928 MHz | -7.3 dB | -7.0 dB | -7.6 dB | extracted detector |
| detector input capacitance at rf_gate | 9.55 fF | 9.51 fF | 9.60 fF | extracted detector |

![S11 across the band](s11_band.png)

The match of Q 30 is narrower than the 902 to 928 MHz band. S11 stays under -8 dB from 902 MHz up to 926 MHz at tt, 925 MHz at ss_cold and 927 MHz at ff_hot, so S11 rises above -8 dB only in the top 1 to 3 MHz of the band. The band figures come from the s11 testbench's sweep in the CI run on b392852, and the plot from `make datasheet-plots` on 2026-12-26 on the same sources.

### Power

| parameter | condition | tt | ff_hot | view |
|---|---|---|---|---|
| analog power | clock running, carrier off, limit 6 uW | 2.32 uW | | extracted core |
| analog supply current | clock running, limit 6 uA | 1.29 uA | 1.42 uA | extracted core |
| energy per bit | analog power at 250 kb/s | 9.3 pJ | | extracted core |
| standard-cell leakage of the logic | sky130hd tt, 25 C, 1.80 V | 0.74 nW | | routed logic |
| | sky130hd ff, -40 C, 1.95 V | | 1.29 nW | routed logic |
| | sky130hd ff, 100 C, 1.95 V | | 1.93 uW | routed logic |

The kit has no fast library at 70 C, so the 100 C figure bounds the logic's leakage at ff_hot from above. At that bound the logic would leak almost as much as the analog core draws, and it holds its state only until the search is done.

### Layout

| cell | size | area |
|---|---|---|
| detector | 78.0 x 87.7 um | 6,838 um^2 |
| amplifier | 84.9 x 135.0 um | 11,454 um^2 |
| comparator | 15.5 x 44.0 um | 680 um^2 |
| trim DAC | 55.4 x 108.6 um | 6,017 um^2 |
| bias mirrors | 510.2 x 15.8 um | 8,053 um^2 |
| core (the five drawn cells) | | 33,041 um^2 |
| calibration logic, routed on sky130hd | 155 cells | 4,414 um^2 of core |

The drawn cells' sizes are the bounding boxes of the GDS that `make layout` writes for b392852, and the core's area is their sum, since no top cell is drawn yet. The logic's figures are from the flow in the CI run on b392852. Each cell passes DRC and LVS in its own configuration. The bias mirrors are one strip of rows meant to run along the edge of the core. The trim DAC has no balancing MIM at ref_in, because with the drawn comparator and DAC the smallest MIM that the kit's generator draws gave the same flip codes as none; without one the flip codes are 10, 11 and 11 at tt, ss_cold and ff_hot against the ideal 10 (make kickback). It carries 0.4 pF of MIM on the unit sources' common gate. The pictures come from `make layout-plots`.

![detector layout](detector_layout.png)
![amplifier layout](amplifier_layout.png)
![comparator layout](comparator_layout.png)
![trim DAC layout](trim_dac_layout.png)
![bias mirrors layout](bias_mirrors_layout.png)

Each block's own configuration gave, in the same CI run on b392852:

| block alone | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator | decisions at +/-2.5 mV through 3.0 Mohm and 46 fF, errors | 0 | 0 | 0 | 0 |
| trim DAC | ref_in 1 us after each carry against its settled value | 0.25 LSB | 0.086 LSB | 0.120 LSB | 0.059 LSB |
| bias mirrors | every output within 5% after a 10 us supply ramp | 300 us | 415 us, fails | 456 us, fails | 351 us, fails |
| amplifier | loop phase margin | 45 deg | 105.0 deg | 105.0 deg | 104.1 deg |
| detector | S11 at 915 MHz through the frozen match | -8 dB | -22.9 dB | -21.2 dB | -25.7 dB |

The bias mirrors fail the specification's 300 us at every corner. Their row comes from the signoff sims on bd955a2, from discharged mirrors with the 20 nA reference ramped with the supply. The picoampere feedback output settles last; the nanoampere outputs are within 5% by 110, 117 and 102 us. The receiver's start-up, which contains the mirrors' settling, meets its 1000 us at every corner. The row stands in signoff/pending.

### Calibration logic

| parameter | value | run |
|---|---|---|
| failures of the logic's own testbench | 0 | Icarus, flip codes 0, 1, 10, 20, 21 and 31, a vote flipped near the flip code, start during reset |
| outputs unknown after reset | 0 | Icarus |
| worst setup slack, 1 MHz with a 5% derate | 300.30 ns slow (ss, -40 C, 1.60 V), 300.07 ns fast (ff, -40 C, 1.95 V) | OpenROAD flow |
| worst hold slack | 0.702 ns slow, 0.211 ns fast | OpenROAD flow |
| detailed-routing violations | 0 | OpenROAD flow |

The flow is the kit's stock OpenROAD flow on sky130hd with the slow and fast libraries as its corners. The fast library is characterised at 1.95 V, which stands in for the 1.98 V supply corner, and the slow one at 1.60 V for 1.62 V. The flow took 120 s of wall time in the CI run.
