# Threshold testbench: staircase against search from the operating point

The threshold testbench used to apply a staircase of about 57 balanced steps in one record of about 130 us, after a calibrating record, once at the code found and once at the nominal code. It now holds the code from the operating point and runs a successive-approximation search of seven trials, each trial a transient of its own from the operating point (benches/threshold.tcl). Both versions were run by signoff sim of the threshold testbench at tt and ss_cold over the same 20 mismatch samples, on the leaf netlists of the generated schematics (commit 43a03e7), on 2026-12-25. The table lists each sample's figures as the two runs printed them, and the Newton iterations of the sample's three ngspice runs from `.option acct`.

The search reads higher than the staircase in every sample, by 0.10 to 0.50 mV (mean 0.29 mV), so the aim of moving no sample by 0.1 mV or more is missed. The staircase was biased low by its own history. The pseudo-resistor between gn and amp_out conducts far more while amp_out is below its quiescent level than above it, so each balanced pulse leaves charge on gn, and the charge of the earlier steps lowers the step that flips the comparator. Single trials, each from the operating point at the sample's code, confirm the search rather than the staircase:

| sample | staircase | single trials from the operating point (step in mV: flips 1, holds 0) | search |
|---|---|---|---|
| tt 2 | 2.495 | 2.595: 0, 2.645: 0, 2.695: 0, 2.745: 0, 2.795: 0, 2.895: 1, 2.994: 1 | 2.845 |
| tt 3 | 2.795 | 2.796: 0, 2.846: 0, 2.896: 0, 2.946: 1, 2.995: 1 | 2.946 |
| tt 9 | 2.796 | 2.795: 0, 2.995: 0, 3.095: 0, 3.195: 0, 3.245: 1, 3.295: 1 | 3.295 |
| tt 14 | 3.197 | 3.198: 0, 3.248: 0, 3.298: 0, 3.347: 0, 3.397: 0, 3.497: 0, 3.597: 1 | 3.597 |
| ss_cold 16 | 2.893 | 3.193: 0, 3.243: 1 | 3.243 |

These single trials applied the step 2.0 us after the operating point, against 1.0 us in the search, which accounts for the one step of 0.05 mV in sample tt 9. A first version of the search, with all seven trials balanced in one record, read between the two (for example 2.645 mV in sample tt 2 and 3.248 mV in sample tt 14) for the same reason, so every trial now starts from the operating point.

| sample | code | threshold, staircase | threshold, search | moved | untrimmed, staircase | untrimmed, search | iterations, staircase | iterations, search |
|---|---|---|---|---|---|---|---|---|
| tt 1 | 27 | 2.794 | 3.093 | +0.299 | 1.297 | 1.397 | 320266 | 59590 |
| tt 2 | 15 | 2.495 | 2.845 | +0.350 | 3.693 | 4.591 | 314797 | 64627 |
| tt 3 | 23 | 2.795 | 2.946 | +0.151 | 2.296 | 2.396 | 315299 | 61637 |
| tt 4 | 21 | 2.698 | 3.048 | +0.350 | 2.699 | 3.098 | 318954 | 63682 |
| tt 5 | 17 | 3.097 | 3.447 | +0.350 | 3.897 | 4.497 | 313148 | 60845 |
| tt 6 | 25 | 2.994 | 3.344 | +0.350 | 1.897 | 1.997 | 325107 | 62851 |
| tt 7 | 24 | 2.896 | 3.145 | +0.249 | 2.097 | 2.197 | 320751 | 60878 |
| tt 8 | 18 | 2.896 | 3.197 | +0.301 | 3.596 | 4.195 | 313752 | 63502 |
| tt 9 | 21 | 2.796 | 3.295 | +0.499 | 2.796 | 3.295 | 318090 | 63815 |
| tt 10 | 18 | 2.695 | 2.994 | +0.299 | 3.393 | 3.893 | 313073 | 59993 |
| tt 11 | 18 | 2.693 | 2.844 | +0.151 | 3.392 | 3.692 | 314487 | 64975 |
| tt 12 | 24 | 2.997 | 3.296 | +0.299 | 2.198 | 2.397 | 318552 | 61195 |
| tt 13 | 26 | 2.697 | 2.996 | +0.299 | 1.398 | 1.498 | 319814 | 59601 |
| tt 14 | 17 | 3.197 | 3.597 | +0.400 | 4.197 | 4.896 | 312613 | 60584 |
| tt 15 | 20 | 2.498 | 2.749 | +0.251 | 2.698 | 2.998 | 314385 | 61216 |
| tt 16 | 16 | 2.595 | 2.843 | +0.248 | 3.592 | 4.290 | 318417 | 62799 |
| tt 17 | 21 | 2.698 | 2.898 | +0.200 | 2.698 | 2.898 | 313925 | 63175 |
| tt 18 | 19 | 2.996 | 3.246 | +0.250 | 3.496 | 3.895 | 314671 | 62285 |
| tt 19 | 22 | 2.996 | 3.196 | +0.200 | 2.696 | 2.896 | 318818 | 60480 |
| tt 20 | 23 | 2.797 | 3.147 | +0.350 | 2.298 | 2.597 | 320269 | 64651 |
| ss_cold 1 | 26 | 3.093 | 3.442 | +0.349 | 1.796 | 1.896 | 331543 | 63938 |
| ss_cold 2 | 16 | 2.994 | 3.444 | +0.450 | 4.092 | 5.090 | 325405 | 65642 |
| ss_cold 3 | 24 | 3.295 | 3.444 | +0.149 | 2.296 | 2.396 | 332233 | 63332 |
| ss_cold 4 | 22 | 3.198 | 3.548 | +0.350 | 2.898 | 3.198 | 324670 | 64649 |
| ss_cold 5 | 18 | 3.497 | 3.847 | +0.350 | 4.197 | 4.796 | 324048 | 68360 |
| ss_cold 6 | 25 | 3.494 | 3.943 | +0.449 | 2.196 | 2.396 | 332559 | 62752 |
| ss_cold 7 | 25 | 3.495 | 3.595 | +0.100 | 2.197 | 2.297 | 325782 | 66344 |
| ss_cold 8 | 19 | 3.296 | 3.645 | +0.349 | 3.895 | 4.494 | 313895 | 67466 |
| ss_cold 9 | 20 | 2.996 | 3.445 | +0.449 | 3.296 | 3.794 | 328629 | 71226 |
| ss_cold 10 | 18 | 2.994 | 3.243 | +0.249 | 3.792 | 4.192 | 325040 | 66661 |
| ss_cold 11 | 19 | 3.093 | 3.192 | +0.099 | 3.592 | 3.891 | 325410 | 62616 |
| ss_cold 12 | 23 | 3.296 | 3.646 | +0.349 | 2.797 | 2.997 | 332201 | 72346 |
| ss_cold 13 | 25 | 2.897 | 3.196 | +0.299 | 1.698 | 1.798 | 337886 | 63117 |
| ss_cold 14 | 17 | 3.498 | 3.947 | +0.449 | 4.697 | 5.396 | 323779 | 67705 |
| ss_cold 15 | 20 | 2.799 | 3.049 | +0.250 | 2.999 | 3.398 | 330616 | 66475 |
| ss_cold 16 | 17 | 2.893 | 3.243 | +0.349 | 3.892 | 4.490 | 327978 | 69107 |
| ss_cold 17 | 21 | 2.898 | 3.048 | +0.150 | 2.898 | 3.098 | 330365 | 66986 |
| ss_cold 18 | 18 | 3.196 | 3.346 | +0.150 | 4.095 | 4.495 | 316479 | 63138 |
| ss_cold 19 | 23 | 3.396 | 3.545 | +0.149 | 2.796 | 2.896 | 325028 | 68590 |
| ss_cold 20 | 24 | 3.298 | 3.647 | +0.349 | 2.598 | 2.798 | 333633 | 68463 |
