# Threshold before trim: attempts on its spread

The stretch row threshold_untrimmed asks that the threshold at the nominal code 21, before any trim, keeps its mean plus 3 sigma within 4.5 mV over 20 mismatch samples. The receiver as built reads 5.36 mV at tt (mean 2.96 mV, sigma 0.80 mV) and 5.81 mV at ss_cold (mean 3.30 mV, sigma 0.84 mV) in the CI runs on be6e81c and 3e2b888. With those means the sigma would have to fall to 0.51 mV at tt and 0.40 mV at ss_cold.

| attempt | change | sigma at tt | mean + 3 sigma at tt | other rows | run |
|---|---|---|---|---|---|
| 1, kept | comparator input pair from 0.15 to 0.6 um^2 (W 1 um, L 0.6 um) | 1.33 mV before, 0.80 mV after | 5.36 mV | the balancing MIM on ref_in sized again for the harder kick (doc/failures.md) | scratch runs on the extracted core, then the CI runs above |
| 2 | the StrongARM's latch devices M3 to M6 from W 0.42, L 0.15 um to W 0.84, L 0.3 um | 0.85 mV | 5.46 mV | met | signoff sim of the threshold testbench at tt in a scratch copy of 3e2b888, 2026-12-26 |
| 3 | attempt 2 and the input pair doubled to W 2 um, L 0.6 um | 0.73 mV | 4.98 mV | trim_settling missed in 14 of 20 samples (0.12 to 0.23 mV against 0.15 mV), because the larger pair kicks the nodes harder than the balancing MIM is sized for | the same, 2026-12-26 |

Each attempt changed only xschem/comparator.sch in the scratch copy. The mismatch draws follow the netlist's device order, which the attempts keep, so the samples are the same draws as in CI. Only tt was run, since ss_cold needs the smaller sigma.

## Where the spread comes from

For attempt 2 we also ran an operating point of every sample with the same netlists and seeds, the clock held low, and took the static difference between ref_in and amp_out referred to the amplifier input by the gain of 19.7. That difference spreads with a sigma of 0.75 mV. Its two parts:

- amp_out against ref, the main amplifier against its replica: 0.63 mV at the amplifier input;
- ref_in against ref, the DAC's net current through Rt: 4.9 mV at the comparator, 0.25 mV at the amplifier input.

The static difference correlates only weakly with the threshold found (0.18 over the 20 samples), so the comparator's own offset and the kicks of the running clock, which the operating point leaves out, make up the rest. Attempts 2 and 3 show that the latch takes no part and the input pair a modest one, and a larger pair costs the trim settling. The largest static part is the mismatch of the amplifier against its replica, whose units are interleaved in the drawn amplifier. Bringing that part alone from 0.63 to under 0.40 mV would take about 2.5 times the device area in both stages, which changes the amplifier's bandwidth, its high-pass corner and its layout, and was not attempted. The row stays missed with 5.36 mV at tt and 5.81 mV at ss_cold as built. The trim exists to take out exactly this spread, and after trim every sample is within 1.0 mV of the target.
