# Design failures

Each entry is a failure met while the receiver was built and taken through its corners, with its cause and the fix that went in.

## Detector

- **Quiescent pole at 306 kHz.** The first load (112 nA, PMOS W 2 um, L 2 um) ran the PMOS in moderate inversion with gm/I of 18.5, and kI was too small. Fix: PMOS units of W 4 um, L 0.4 um, and 175 nA in the input device, with the replica at 3/7 scale. The pole is now 516 kHz at tt.
- **Step at -52 dBm of only 4 to 5 mV.** The input device (W 4 um, L 0.35 um) had a gm/I of 24. Fix: L 0.18 um and W 7 um in 7 fingers (gm/I 27.7), driven through the real match, for a step of 8.5 mV.
- **Low-threshold PMOS mirrors.** They gave a 3x current error from drain-voltage effects, so the load and the mirrors use the regular pfet_01v8.
- **Decks that failed to load the models.** ngspice needs the kit's start-up setting (ngbehavior=hsa) before it reads the SKY130 models, and stopped with "Vsat not positive" without it. tcl/match.tcl writes that setting into its own run folder.

## Comparator and trim DAC

- **Kickback offset of about 10 codes.** Both inputs receive the same common-mode kick (about 0.4 fC) on unequal node capacitances, so the first calibration settled about 65 mV high. Fix: a 32 fF MIM on ref_in, sized to the estimated amp_out load, which brings the flip code within 1 LSB of the ideal.
- **A mismatch sample beyond the trim range.** Once the detector and amplifier were extracted, their devices took new mismatch draws, and sample 10 calibrated to code 31 with its flip code beyond the trim range at tt and at ss_cold. Its comparator then decided 1 with no signal, and the threshold testbench stopped at that sample. In that run the calibrated codes spread with a sigma of about 4.4 codes against the plan's 0.6 mV (2 codes), and the comparator's input pair of 0.15 um^2 was the largest part of it. Fix: an input pair of W 1 um and L 0.6 um. Over the same 20 samples at tt the codes span 18 to 26 and sample 10 calibrates to 24, and larger latch devices moved nothing (scratch runs of the threshold testbench on the extracted core). The larger pair kicks amp_out about three times harder, 28 mV at tt against 9 mV, so the balancing MIM on ref_in was sized again (below).
- **Threshold before trim spreads beyond the window.** The stretch row asks for mean plus 3 sigma within 4.5 mV at the nominal code, and the receiver reads 5.36 mV at tt and 5.81 mV at ss_cold (CI run on 3e2b888). The input pair above was the first attempt. Latch devices at four times their area gave a sigma of 0.85 mV against 0.80 mV, and a doubled input pair on top of them 0.73 mV, while the trim settling then missed its bound in 14 of 20 samples from the harder kick (signoff sims at tt in a scratch copy, 2026-12-26). The main amplifier against its replica is the largest static part, 0.63 mV sigma at the input. No fix: the row stays missed, the trim takes the spread out, and the attempts are in doc/records/threshold_untrimmed_attempts.md.
- **Kickback balance after layout.** With the input pair enlarged and the amplifier extracted, the 4 x 4 um MIM on ref_in left the flip code at 11 against the ideal 10, and a 3 x 3 um MIM gave 9 at ff_hot (signoff sim of calibration at every corner). A 3.5 x 3.5 um MIM gave 10 at every corner (make kickback on 2026-12-25), until the comparator and the DAC were drawn (Balancing MIM no longer balanced, below).
- **Rt 10% low.** res_xhigh_po gave 3.0 Mohm with no temperature set and 2.68 Mohm once .temp was given, and then it keeps no temperature coefficient in ngspice. Fix: L 406 um for 3.0 Mohm and an LSB of 6.0 mV at the comparator.
- **Decisions at +/-2.5 mV wrong at reltol=1e-4.** The comparator's own testbench read inverted decisions after the first clock, on the schematic too, so the simulated trip point wandered by 2.5 to 10 mV. Fix: the comparator's configuration runs at reltol=2e-5, where the extracted trip point at tt moved by under 0.15 mV between 1e-5 and 5e-5 (signoff sim scratch runs of 2026-12-26). The receiver keeps reltol=1e-4, which the decode and threshold records were made with.
- **First input quad off balance.** With the drains of the a units beside the end dummies, x_inn took 0.26 fF more coupling to tail and x_inp 0.16 fF more to vdd, and the extracted trip point sat at -0.73 mV at tt. Fix: the drains of each a and b pair face each other, so every drain strip has a tail strip on its other side. With the input pair of 0.6 um^2 a device then drawn, x_inp and x_inn carried 6.363 and 6.378 fF, and the trip point was +0.35, +0.21 and +0.54 mV at tt, ss_cold and ff_hot (signoff extract and scratch runs of the decision testbench); with the present pair they carry 6.49 and 6.51 fF.
- **First DAC layout settled to 1.38 LSB at ss_cold.** src4 carried 58 fF and ref_in 45 fF of wiring, and a steering node switched in dumps its charge onto ref_in, which then settles through Rt. Fix: each steering node and ref_in come down a metal 3 spine, the MSB track is first in each channel with empty tracks between the steering nodes, the sink rows moved next to the steering pairs, and Rt stands beside the pairs. The settling error is now 0.12 LSB at worst (signoff sim of the dac testbench at every corner, 2026-12-26).
- **A bypass on the sink gate made settling worse.** A 500 fF capacitor on nbias, tried in a scratch netlist, raised the error after 15 to 16, because the step of ref_in coupled onto the sink gate then recovers more slowly. It was not adopted.
- **Balancing MIM no longer balanced.** With the comparator and the DAC drawn, the 3.5 x 3.5 um MIM on ref_in left flip codes of 12, 11 and 13 at tt, ss_cold and ff_hot, where the schematic DAC had given 10 at every corner. The comparator's kick on ref_in fell from 20.4 to 12.0 mV at tt while the one on amp_out stayed at 30.6 mV. A 2 x 2 um MIM, the smallest that the kit's generator draws, gave 11, 11 and 12, and so did none at all (signoff sim of calibration at the three corners in scratch copies, 2026-12-26). The segmented Rt also changes ref_in itself, since the kit's model puts half of each segment's body capacitance at each of its ends, so ref_in now carries 1/24 of Rt's body capacitance where the single body of the schematic put half. Fix: the MIM is removed. With the smaller input pair of the next entries the kicks are 21.5 mV on amp_out and 10.7 mV on ref_in at tt, and the flip codes 10, 11 and 11 (make kickback, doc/records/kickback.txt). A flip code of 10 at every corner is not reached, and kickback_balance in signoff/pending keeps it.
- **Comparator too slow for high inputs at ss_cold, extracted.** The threshold at ss_cold read 5.29 mV in sample 16 against 4.5 mV (CI run on 4c3c679). Its amplifier sat 50 mV above the nominal level, so the comparator decided with both inputs near 0.75 V, and the extracted x and sa nodes carry 6.4 to 8.3 fF of wiring against the schematic's 1 fF. With the input pair's small current at that level the latch had not resolved when the clock fell, and the output kept its old state while amp_out stood 29 mV above ref_in. Run alone at ss_cold without mismatch, the extracted comparator first erred at 0.76 V and the schematic with its wire loads at 0.80 V. Tried, each in scratch runs of the extracted comparator alone: a low-threshold pair (good past 0.90 V, but a kick of 51 mV on amp_out at tt against 32 mV), units of 1 um by 0.3 um (to 0.84 V, kick 38 mV), units of 0.84 um by 0.36 um (to 0.80 V, kick 35 mV, and then trim_settling up to 0.169 mV at tt in a signoff sim of the threshold testbench), and a tail device of 1 or 2 um or of L 0.5 to 2 um (no gain). Fix: units of 0.5 um by 0.36 um, 0.36 um^2 a device against 0.6, which resolve to 0.80 V and kick amp_out by 23 mV. Their offset is 1.3 times larger, so the calibrated codes spread wider (threshold row below) and the stretch row on the untrimmed spread misses by more.
- **Trim settling over its bound, extracted.** trim_settling read up to 0.162 mV at tt against 0.15 mV, in 3 of 20 samples (CI run on 4c3c679), from two slow moves after the search. First, the margin's jump of 11 codes swings the steering nodes, which couple onto the units' common gate ibias (8.3 fF of wiring and the devices' overlap) and onto the sink's gate nbias. ibias rose 1.4 mV and, held only by a 2 nA diode, recovered with a time constant of about 15 us, and nbias in about 3 us, so ref_in was still 1.2 mV short of its final value 12 us after a jump from 16 to 27 (scratch runs on tt sample 6). Second, the comparator's kick on amp_out is rectified by the amplifier's pseudo-resistors, so from the operating point amp_out creeps up by 1.6 mV over the first 40 us of clocking at tt without mismatch, and by up to 3 mV in samples whose amp_out sits low. The testbench starts clocking at its operating point, so both moves fall between the two readings. Fix: MIM from ibias to vdd, first 1.6 pF, which left ref_in within about 0.5 mV of its final value 12 us after the jump, and the smaller input pair above, whose kick lets amp_out creep by 1.2 mV. trim_settling then read 0.069 to 0.098 mV at tt and 0.041 to 0.091 mV at ss_cold (signoff sim of the threshold testbench on 2026-12-26, 38 of 40 samples; the next entry but one has the other two). The 1.6 pF delayed start-up (next entry), so the MIM is now 0.4 pF, with which trim_settling reads 0.067 to 0.119 mV at tt and 0.044 to 0.098 mV at ss_cold (signoff sim of the threshold testbench on f7fe2e5). An ideal 1 Mohm and 50 fF in each comparator input cut the creep to 0.5 mV in a scratch run, but the capacitance loads amp_out at 1 MHz (10 fF there costs 18% of the bandwidth), so it was not built.
- **Start-up over its limit with the DAC's decoupling.** With 1.6 pF from ibias to vdd, start-up took 1132 us at ss_cold against 1000 us (CI run on 9fcb2c9), where it had taken 792 us without it (CI run on 4c3c679). At power-up the 2 nA diode alone charges ibias, so the units' current and with it ref_in come up late, and the comparator input difference settles last. Fix: two 10 x 10 um units, 0.4 pF, which still hold the unit gates through a change of code (entry above). Start-up at ss_cold took 823 us with 0.8 pF and 793 us with 0.4 pF, and 386 us at ff_hot with 0.4 pF (signoff sims of the start-up testbench in scratch copies, 2026-12-26).
- **Amplifier bandwidth under the plan, extracted.** With the comparator drawn, the receiver's stability testbench reads 1.04, 1.09 and 0.96 MHz at tt, ss_cold and ff_hot against the plan's 1 MHz at every corner (CI run on b392852), where it read 1.10, 1.15 and 1.02 MHz with the comparator's schematic and its estimated wire loads (CI run on 3aea927). The comparator's extracted input wiring loads amp_out with 2.2 fF to the rails and 0.9 fF to inn; with its schematic in place of the extraction the testbench reads 1.01 MHz at ff_hot (signoff sim on a scratch copy of the configuration). No fix yet: at ff_hot the decode has no bit error and the release meets its bound, and more amplifier current would move every figure of the receiver (amplifier_bandwidth in signoff/pending).
- **Rt's voltage coefficient overflowed in an operating point.** In two of the samples of the threshold run with 1.6 pF (tt samples 9 and 11) the first Newton iteration of an operating point threw one segment of Rt to about 1e80 V, where the square in the kit's voltage coefficient of the body overflows. ngspice reported the error, recovered by gmin stepping, and the testbench stopped on the error as it must. Fix: every run of the receiver starts its operating points from gmin stepping (noopiter). Sample 9's untrimmed search and sample 10's held search then gave the same decisions as before, and no error.

## Bias mirrors and amplifier

- **Mirror ratio by width.** Units of 2 um and 7.5 um fall in model bins whose thresholds differ by 7 mV, so a 75 nA output gave 91.7 nA. Fix: every mirror is built from repeated identical units.
- **Picoampere leakage at ff_hot.** Low-threshold PMOS devices in the picoampere path leaked more than 20 pA and pushed the high-pass corner to 22.7 kHz. Fix: regular-threshold devices for every picoampere part.
- **High-pass corner of 1.27 kHz at ss_cold.** The NMOS pseudo-resistor replica, fed from the PMOS bias node, had only 0.1 V of headroom. Fix: it is fed from copies of the pin diode referred to vdd.
- **Gain of 37.** A large feedback element (W 1 um, L 16 um) with a floating gate coupled amp_out into gn. Fix: small elements of L 2 um.
- **Open-loop gain of 88.** Filtering the NMOS cascode gate with a pseudo-resistor and a MIM left it floating at signal frequencies. Fix: the cascode gate is tied to ref.
- **Closed-loop gain 8% high at ff_hot.** The loop gain at 100 kHz was only about 12 and the feedback element's coupling added a few percent. Fix: larger cascode ratios, raising the open-loop gain from 430 to about 700, and shorter elements.
- **Timer device outside the model's range.** A 40 um long device has no model bin. Fix: two 20 um devices in series.
- **Picoampere output read through the simulator's tolerances.** The mirrors' own testbench first read the feedback output, about 20 pA, with ngspice's default abstol of 1 pA and gmin of 1 pS. gmin added 1.6 pA across its drain junction and moved the settling time by 8 us, and the trapezoidal rule left the divider's stiff nodes ringing, so the record ended 2.2% off the operating point at ff_hot. Fix: abstol and gmin of 1e-15 and Gear integration in that testbench, with the final values taken from an operating point that the record must end within 0.5% of.
- **Slow tail of the picoampere output.** From the supply ramp, the cascodes' gate-drain overlap lifts iref to 1.17 V against 0.93 V at rest, nm rises 0.1 V, and the ibias_dac chain and the divider carry about ten times their current. The feedback output then dips to about 1.4 pA at 80 us and recovers as the divider's inner nodes discharge, so it settles within 5% after 257, 283 and 214 us at tt, ss_cold and ff_hot on the extraction against the plan's 179 to 187 us. This testbench does not reproduce the plan's figure on the schematic either, which with its wire loads gives 256, 279 and 213 us, so the layout adds little. No fix: the row's 300 us held, with 17 us to spare at ss_cold (signoff run of the mirrors' configuration, 2026-12-26). These figures were read from biased mirrors; the entry below gives them from discharged ones.
- **Mirrors' settling read from biased mirrors.** The mirrors' own testbench drew the 20 nA reference with no ramp, the fault of the start-up testbench (Testbenches, Start-up read from a biased chip), so mirror_settle read 257, 283 and 214 us at tt, ss_cold and ff_hot (CI runs on b392852 and 93cbc55). Fix of the testbench: iref ramps with the supply over 10 us, and the row reads 415, 456 and 351 us, failing its 300 us at every corner (signoff sims on bd955a2). No fix of the circuit has been tried (signoff/pending).

## Layout

- **Amplifier bandwidth of 0.6 MHz on the first layout.** amp_out is the amplifier's dominant pole, and the first layout put 51 fF of wiring on it: 23 fF to vss shield tracks run beside it and 14 fF to ref along a parallel trunk. The bandwidth fell from 1.71 MHz on the schematic to 0.60 MHz at tt and the release row read 0.43 mV against 0.19 mV (signoff sim at tt of the first layout). A further 42 fF from gn to vss (signoff extract of the first layout) lowered the feedback factor, so the closed-loop gain read 18.9. Fix: amp_out runs on two short metal 4 spines and takes the track nearest each row, with empty tracks beside it and no shield along it. ref moved to the far end of its channel, and the vss tracks between the capacitor channels were dropped. amp_out now carries about 19 fF (signoff extract of the last layout), of which about 10 fF lies inside the devices, and the bandwidth is 1.10, 1.15 and 1.02 MHz at tt, ss_cold and ff_hot (CI run of 2026-12-25 on be6e81c).
- **High-pass corner of 1.37 kHz at ss_cold, extracted.** The schematic gave 1.53 kHz there, just inside the plan's 1.5 to 4 kHz. Each drawn 2 x 2 um MIM unit adds 0.5 to 0.67 fF of its own between its plates (signoff extract of one unit alone), about 5% of Cf, and the wiring adds more on gn, so the corner fell by 10% at every corner (signoff run of the amplifier's configuration, second layout). Fix: the pseudo-resistor MRF shortened from L 2.1 um to 1.7 um, which moves the corner to 2.43, 1.58 and 3.71 kHz at tt, ss_cold and ff_hot on the extraction (CI run of 2026-12-25 on be6e81c).
- **Start-up of 1.47 ms at ss_cold, extracted.** The timer's nets ran beside the picoampere nodes of the DC feedback (make check and signoff extract of the second layout): start coupled 9.4 fF into nfb and 5.0 fF into vctln, startb 3.9 fF into vctlp, and por 4.9 fF into ibias_feedback and 0.4 fF into gn. The release of start kicked those nodes by several femtocoulombs, which tens of picoamperes take hundreds of microseconds to restore, and por's ramp kept amp_out 7 mV low until it ended. Fix: the timer's devices and tracks moved to the other end of their rows, apart from the feedback control devices, with vss between them. The couplings left are under 0.2 fF, and start-up takes 511, 811 and 320 us (CI run of 2026-12-25 on be6e81c). The rest of the gap to the schematic's 643 us at ss_cold is the wiring on the picoampere nodes themselves (startup_budget in signoff/pending).

- **Picoampere feedback nodes 18 to 30 fF long.** The feedback control's NMOS halves stood in the amplifier's bottom row, so vctln, nfb, vctlp and ibias_feedback ran from the top row to the bottom on trunks and carried 30, 22, 24 and 27 fF (signoff extract of the amplifier as of be6e81c). Fix: MQN, MQM and MQK stand in a row of their own right above MQF, MQS and MQT, and their diode drains reach their gates on short metal 3 jumpers. The four nodes now carry 22, 8, 18 and 19 fF, and start-up at ss_cold fell from 811 to 781 us with the other blocks still schematic (signoff sim of startup at ss_cold). Most of the start-up time is the DC feedback loop itself, whose high-pass corner is 1.6 kHz at ss_cold, so start-up stays above the plan's 600 us (startup_budget in signoff/pending).
- **Metal 3 below its minimum area.** A trunk that serves a single track is a lone 0.4 um pad, which fails met3.6: the amplifier's nfb trunk once nfb became local, and the DAC's ref trunk. Fix: those trunks are dropped and the tracks run straight to their devices.
- **Notches beside small dummies.** The shorting strap of a 0.5 um wide dummy stopped 5 nm short of the generator's metal, two pads of a 0.15 um dummy sat 0.12 um apart, and a 0.42 um unit between two 0.84 um units left a notch in the n-well. Fix: wider straps, joined pads, and one n-well over each PMOS row of the comparator.

## Receiver

- **Start-up beyond 2 ms.** As the detector bias settles, det_out falls by a PMOS gate-source voltage. Cin couples that step onto the amplifier's gates and drives amp_out to the ground rail, and the loop stays open while the pseudo-resistor alone recharges Cin + Cf. amp_out was 15 mV at 0.5 ms, 0.12 V at 1 ms and 0.41 V at 2 ms against its operating point of 0.54 V (startup bench at tt). Fix: a timer inside the amplifier (about 1 nA into a 530 fF MIM) holds gn to amp_out and gp to its bias and releases by itself after about 190 us at tt and 290 us at ss_cold. A first, stronger pull-down moved the bias nodes by 0.2 V and released at 1.1 ms, so its current is limited to a few nA. Start-up now takes 406 us at tt and 643 us at ss_cold (signoff run of 2026-12-25).

## Chain model

- **Release pole read from its 1/e point.** The first model testbench took the detector's release pole from the time at which det_out recovered to 1/e of the -60 dBm step. The pole moved with the length of the burst before it (1065 kHz after a 0.6 us burst, 1018 kHz after 1.2 us), because det_out settles with two time constants, roughly 0.1 and 0.3 us, and with the shorter burst the model read 4.5% low at -45 dBm against 0.4% with the longer one. Under the planted replica fault the release was too slow to cross 1/e within the record and the testbench stopped with an error instead of a figure. Fix: the pole comes from the share of the step left 0.23 us after the carrier stops, which any release gives. The error was 3.53% at tt with this testbench in the CI run on 3e2b888, and the longer burst does not fit in the cost budget (next entry).
- **A -60 dBm step near the simulator's tolerance.** The first model testbench split the receiver level in two, joined by a zero-volt source at det_out, so that its AC run could drive the amplifier there. Running the receiver level as it stands, with a current driven into det_out for the AC run, moved the -60 dBm step from 1.042 to 1.067 mV and the model's error at -45 dBm from 3.53% to 1.51%, though the circuit is the same (CI runs on 3e2b888 and 3aea927). The step is about 1 mV on a node at 1.1 V, where reltol=1e-4 allows 0.1 mV, so the extra branch moved the time steps enough to show. The same deck read 1.066 mV at reltol=3e-5 and 1.078 mV at 1e-5 (scratch runs of the -60 dBm deck at tt), so the present reading lies within about 1% of a converged one. Fix: the testbench runs the receiver level unsplit; a tighter reltol for the burst would cost 20,000 to 55,000 more iterations, which the budget does not hold.
- **Sign-off cost of the model.** The model testbench's two carrier records cost about 57,000 and 51,000 Newton iterations (a burst of 0.8 us at -45 dBm, and 0.6 us at -60 dBm with its release), the same again under the planted replica fault, because a 915 MHz carrier costs about 65,000 iterations per microsecond at the 50 ps step limit whatever the limit above it (a 100 ps limit saved 2%, scratch runs at tt). With 7,266,375 iterations already spent, the whole would have passed 7.5 million. Fix: the supply testbench averages over 5 to 15 us of a 15 us record instead of 15 to 25 us of 25 us, and the start-up record ends at 1.3 ms instead of 2 ms, since the latest corner settles at 811 us and a later one fails the row either way. Power at tt read 2.216 uW against 2.22 uW before, and start-up 510.9 us against 511 us (scratch signoff sims at tt, against the CI run on be6e81c).

## Hardened logic

- **Leakage read from the wrong library.** With several corners in one OpenROAD session, the leakage at the typical corner came from another corner's library (67 nW against 0.74 nW) and the slack moved by a few picoseconds. Fix: flow/report.tcl loads one library a session, and flow/run.tcl runs it once for each.
- **abc timed the logic at 1 GHz.** The stock synthesis rule passes the SDC's period to abc as if it were in picoseconds, so 1000 ns became 1000 ps. Fix: ABC_CLOCK_PERIOD_IN_PS is set to 1,000,000 in flow/config.mk.
- **A clean route leaves an empty report.** The detailed router writes nothing into 5_route_drc.rpt when there is no violation, which a count of the report alone cannot tell from a missing run. Fix: the report must exist and its count must equal the last violation count in the route log.

## Testbenches

- **Calibration never ran in the command testbenches.** The d_cosim model names the logic as $ROOT/build/rtl/calibration.vvp. signoff replaces $ROOT in plain decks, but a command testbench that only included benches/cosim.inc passed the literal path, Icarus found no file and the logic held every output at 0 without an error. Fix: benches/bench.tcl reads the project's includes into the deck and links the logic's build into the run folder.
- **Threshold shifted by the staircase.** With every step downward, the amplifier's high-pass corner integrated the staircase, so the calibration after it found code 24 instead of 21. Fix: each step is followed by an opposite pulse of equal area.
- **Second staircase off by 1.1 mV.** The large steps at the end of the first staircase left charge on gn, because the pseudo-resistor conducts unevenly on the two sides of a balanced pulse, so one code appeared to move the threshold by 1.1 mV instead of 0.3 mV. Fix: the trimmed and untrimmed staircases run as two sessions from the operating point.
- **Start-up read from a biased chip.** The start-up testbench drew the 20 nA reference with no ramp, so it flowed while vdd was still 0 V and the transient began with the mirrors' diodes already carrying it. On the chip iref is sunk from vdd and cannot flow before the supply. Start-up read 532, 793 and 386 us at tt, ss_cold and ff_hot (CI run on b392852). Fix: iref ramps with the supply over 10 us, and start-up reads 667, 957 and 496 us (CI run on 93cbc55). The mirrors' own testbench had the same fault (Bias mirrors and amplifier, Mirrors' settling read from biased mirrors).
- **Start-up testbench read no operating point.** Vectors made after `op` are not reachable by name once `tran` has made a new plot. Fix: the operating-point values are kept as control variables.
- **Threshold 0.1 to 0.4 mV higher from a fresh operating point.** Stepped from an operating point at the calibrated code, with static sources in place of the logic, the threshold read 2.60 to 3.50 mV over 20 samples at tt, against 2.50 to 3.20 mV when stepped straight after the search. The circuit's state was not the cause: after a change of code, amp_out and ref_in came within 20 uV of the held operating point by 43 us (scratch runs of sample 4 at tt). The cause was numerical. The logic's bridges on the clock and on the comparator output put breakpoints into the record, and with them the simulated comparator decided 0.3 mV (input referred) away from the record without them. With reltol=1e-5 both records gave 2.70 mV, as did the record with the bridges at reltol=1e-4, and a record without the bridges gave 2.60 mV with a 2 ns time-step limit. Fix: the logic sits idle in every threshold run, its trim outputs on unused nodes where static sources hold a code, so every record has the same breakpoints. The threshold stepped from the held operating point then agreed with the one stepped straight after the search within 1 uV in samples 1 to 4 at tt (signoff sim of 2026-12-25, before the second calibrating staircase was dropped for run time). Between the tighter settings the threshold still moved by 0.1 mV, one step of the staircase, which is the resolution to read these figures with.
- **Staircase threshold biased low by its own history.** Each balanced pulse of the staircase left charge on gn, because the pseudo-resistor conducts far more while amp_out is below its quiescent level than above it, and the charge of the earlier steps lowered the step that flipped the comparator. Single trials from the operating point flipped 0.10 to 0.50 mV above the staircase's threshold in the samples tried (doc/records/threshold_search.md). A first successive-approximation search with seven balanced trials in one record still read up to 0.35 mV low. Fix: every trial of the search is a transient of its own from the operating point at the code under test.
- **Icarus in d_cosim runs once a session.** A second transient in one ngspice session left every output of the logic at 0, since the Icarus simulation behind d_cosim is not started again. Fix: the search runs have no logic, and the logic's input bridges stand alone on the clock and the comparator output, so that the records keep the breakpoints that the entry above calls for.
- **Trim settling read too soon.** A calibrating run cut short to 1.5 us after the search read trim_settling of 0.16 to 0.26 mV against its bound of 0.15 mV, because the mean window started 0.4 us after the margin of 11 codes was added. Fix: the calibrating run keeps its 12 us after the search.
- **Repeated runs of one name undercounted the cost.** The model testbench reran its scale search under one run name, so each pass overwrote the last one's log and the cost report counted only the last. Fix: each pass has a run of its own name (model_scale_0 and on). It was found by reading the testbench before its first CI run.
- **Plots drawn from garbled vectors.** ngspice's compose command read a list of negative values as one long difference, so the first S11 and missed-wake plots had an x axis near -1,100. Fix: tcl/datasheet_plots.tcl brackets each value. ngspice in batch mode also fails a deck with no circuit, so the plots run it interactively with a quit at the end.
- **A .meas line beside a control block runs the analysis twice.** In batch mode ngspice ran the transient again after the control block when the deck also held a .meas line, so the cost doubled and each figure was printed twice. Fix: a deck with a control block measures with meas commands only (supply testbench).
- **The analysis time of .option acct is wall time.** Two runs of the supply deck on one core each reported 34.8 s of analysis time for 18.3 s of CPU. Fix: the cost report takes the CPU time from /proc, that of the ngspice process itself in a deck with a control block and that of the finished child in a command testbench.
- **Mismatch samples drawn anew after the leaves were redrawn.** ngspice draws each device's mismatch in netlist order, and the instance arrays of the drawn schematics put devices in another order (the amplifier's generator had interleaved the units of two stacks), so sample n is a new draw of the same distribution. No fix is needed; a change of a testbench is compared with the old one on the netlists of the generated schematics.
- **Release sweep sampled at tt alone.** A row with samples and no corners takes its samples at the typical corner only, so the first release sweep ran 20 samples at tt and the other two corners at their nominal sample (doc/records/release_sweep_tt.txt). Fix: the row release_mismatch names all three corners, and make release-sweep takes the corners to run.
- **Sign-off cost over budget with the extracted core.** The first make check on the extracted core came to 7,615,316 Newton iterations, and the larger comparator input pair added about 10% to every threshold sample, for an estimate of 7.9 million against 7.5 million. The planted DAC fault, aimed at the calibration row, alone reran 150,000. Fix: the fault is aimed at a new row, trim_steps, whose testbench counts the code up in one short transient (5,200 iterations); the untrimmed search of the threshold testbench takes five trials at 0.2 mV instead of seven at 0.1 mV, which its spread statistic allows; the calibration testbench ends 3.5 us after done with the threshold testbench's step settings; and the -52 dBm detector step left the decode testbench (75,000 iterations a corner), while the -45 dBm step is read from the early record at no cost.
- **Control-language traps in the block testbenches.** In ngspice's control language `>` and `<` inside a let are redirections, which wrote a file named 0.9 and left the vector unset, so comparisons use gt and lt. The save list also limits what an operating point keeps, so a level read after op must be saved. alterparam followed by reset starts the iteration count again, so the DAC testbench alters its sources between two transients and keeps one total.
- **No progress from make decode.** The decode testbench printed nothing until its three runs had ended, 14 to 15 minutes on a fresh clone. ngspice prints the simulated time only when it runs a deck interactively and without norefvalue, which signoff's start-up file sets, and `unset norefvalue` does not clear it in ngspice 45. Fix: the testbench starts its runs interactively, with a start-up file of its own in the run folder that is signoff's without that line, and prints the time that each run has reached every 20 s. The figures, the samples and the iteration counts at tt are the same as before (doc/records/decode_progress.md).
