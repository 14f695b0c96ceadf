# Decode testbench runs followed while they run

The decode testbench now starts its three ngspice runs interactively, so that each prints the simulated time that it has reached, and prints that time every 20 s. To show that this changes no figure, the decode testbench was run at tt with `signoff sim signoff/tidewake.toml decode --corner tt` on two clean clones of commit 307c8cc, one as committed (runs in batch mode) and one with the followed runs of benches/bench.tcl and benches/decode.tcl, on 2026-12-26.

| figure | batch runs | followed runs |
|---|---|---|
| calibrated code, cycles, saturated | 21, 28, 0 | 21, 28, 0 |
| bit errors, early and late phase | 0, 0 | 0, 0 |
| release | 0.0139 mV | 0.0139 mV |
| detector step at -45 dBm | 29.483 mV | 29.483 mV |
| Newton iterations of the calibration run | 50,653 | 50,653 |
| Newton iterations of the early phase | 645,082 | 645,082 |
| Newton iterations of the late phase | 704,505 | 704,505 |

Every value that the three runs print ("name = value", each sample of data and every measure) was compared line by line in their logs and is the same in both. The logs differ only in ngspice's own "Stack = 0 bytes" line, which the batch runs print with their statistics, and in the CPU times, which followed the load of the machine (945 and 1,023 s against 1,067 and 1,114 s for the two phases).
