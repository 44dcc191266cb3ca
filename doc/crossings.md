# Corner crossings

The four sign-off corners pair slow transistors with the low supply and fast transistors with the high supply. The
specification's ranges also allow the crossings below, which no corner holds. Each block's shortest bench is run once
at each of them: delay for the slice with its clock driver and SR latch, codes for the whole macro with the encoder,
and bias for the reset current bias. The benches and the row limits are the same as in sign-off, and a bench that
fails to run counts as a miss.

| Crossing | Transistors | Supply (V) | Temperature (C) | Passives | Case |
|---|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 | 0 | wcs | slow and cold at the high supply |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | fast and hot at the low supply |
| sf_1v08_0c | sf | 1.08 | 0 | typ | slow nMOS, fast pMOS, low supply, cold |
| fs_1v08_0c | fs | 1.08 | 0 | typ | fast nMOS, slow pMOS, low supply, cold |
| sf_1v32_70c | sf | 1.32 | 70 | typ | slow nMOS, fast pMOS, high supply, hot |
| fs_1v32_70c | fs | 1.32 | 70 | typ | fast nMOS, slow pMOS, high supply, hot |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | fast transistors against slow passives |

The sf and fs crossings use typical passives. The codes bench searches the trim codes at 1.2 V and 27 C on the
crossing's transistors, as the tester does, and then converts at the crossing's supply and temperature.

## Results

The runs used the extracted slice netlist that signoff wrote for the bias bench, with a model header of the same form as
signoff's for each crossing. The runs that printed cpu_s took 129.4 CPU minutes in all.

| Crossing | Process | Supply (V) | Temperature (C) | Passives | Bench | Figures | Rows missed | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 | 0 | wcs | delay | delay_ns 1.047 | none | 161.9 |
| ss_1v32_0c | ss | 1.32 | 0 | wcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.149, power_mw 3.522, ref_disturbance_mv 12.04 | none | 1005 |
| ss_1v32_0c | ss | 1.32 | 0 | wcs | bias | startup_ns 236, operating_points 1, end_spread_pct 3.072e-07 | none | 5.089 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | delay | delay_ns 1.076 | none | 123.9 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.152, power_mw 2.692, ref_disturbance_mv 8.052 | none | 884.2 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | bias | startup_ns 275.9, operating_points 1, end_spread_pct 8.46e-06 | none | 2.738 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | delay | delay_ns 1.317 | none | 123.2 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.301, power_mw 2.322, ref_disturbance_mv 8.563 | none | 884.5 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | bias | startup_ns 258, operating_points 1, end_spread_pct 2.298e-06 | none | 4.132 |
| fs_1v08_0c | fs | 1.08 | 0 | typ | delay | delay_ns 1.303 | none | 126.1 |
| fs_1v08_0c | fs | 1.08 | 0 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.36, power_mw 2.301, ref_disturbance_mv 7.905 | none | 925.9 |
| fs_1v08_0c | fs | 1.08 | 0 | typ | bias | startup_ns 272.9, operating_points 1, end_spread_pct 2.598e-06 | none | 3.667 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | delay | delay_ns 0.9296 | none | 153.3 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.041, power_mw 3.689, ref_disturbance_mv 11.06 | none | 1054 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | bias | startup_ns 254.7, operating_points 1, end_spread_pct 3.637e-06 | none | 3.635 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | delay | delay_ns 0.92 | none | 157.1 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.075, power_mw 3.92, ref_disturbance_mv 9.595 | none | 1034 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | bias | startup_ns 251.6, operating_points 1, end_spread_pct 1.434e-06 | none | 5.089 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | delay | delay_ns 0.7123 | none | 148.8 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 2.948, power_mw 5.003, ref_disturbance_mv 10.97 | none | 955.1 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | bias | startup_ns 194.1, operating_points 1, end_spread_pct 6.297e-08 | none | 3.779 |

## Command

The table was written on 2026-12-24, at commit 88b1197, by

    python3 scripts/crossings.py -j 2

Each run keeps its deck, log and figures in build/crossings/CROSSING/BENCH.
