# Design failures

Each entry is a failure met while the first receiver was built, with its cause and the fix that went in.

## Detector

- **Quiescent pole at 306 kHz.** The first load (112 nA, PMOS W 2 um, L 2 um) ran the PMOS in moderate inversion with gm/I of 18.5, and kI was too small. Fix: PMOS units of W 4 um, L 0.4 um, and 175 nA in the input device, with the replica at 3/7 scale. The pole is now 516 kHz at tt.
- **Step at -52 dBm of only 4 to 5 mV.** The input device (W 4 um, L 0.35 um) had a gm/I of 24. Fix: L 0.18 um and W 7 um in 7 fingers (gm/I 27.7), driven through the real match, for a step of 8.5 mV.
- **Low-threshold PMOS mirrors.** They gave a 3x current error from drain-voltage effects, so the load and the mirrors use the regular pfet_01v8.
- **Decks that failed to load the models.** ngspice needs the kit's start-up setting (ngbehavior=hsa) before it reads the SKY130 models, and stopped with "Vsat not positive" without it. tcl/match.tcl writes that setting into its own run folder.

## Comparator and trim DAC

- **Kickback offset of about 10 codes.** Both inputs receive the same common-mode kick (about 0.4 fC) on unequal node capacitances, so the first calibration settled about 65 mV high. Fix: a 32 fF MIM on ref_in, sized to the estimated amp_out load, which brings the flip code within 1 LSB of the ideal.
- **Rt 10% low.** res_xhigh_po gave 3.0 Mohm with no temperature set and 2.68 Mohm once .temp was given, and then it keeps no temperature coefficient in ngspice. Fix: L 406 um for 3.0 Mohm and an LSB of 6.0 mV at the comparator.

## Receiver

- **Start-up beyond 2 ms.** As the detector bias settles, det_out falls by a PMOS gate-source voltage. Cin couples that step onto the amplifier's gates and drives amp_out to the ground rail, and the loop stays open while the pseudo-resistor alone recharges Cin + Cf. amp_out was 15 mV at 0.5 ms, 0.12 V at 1 ms and 0.41 V at 2 ms against its operating point of 0.54 V (startup bench at tt).
