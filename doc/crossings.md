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
signoff's for each crossing. The runs that printed cpu_s took 153.3 CPU minutes in all. The 2 failed runs printed none. Their wall time, 259 s together, bounds their CPU time, since each bench runs one simulation at a time.

| Crossing | Process | Supply (V) | Temperature (C) | Passives | Bench | Figures | Rows missed | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 | 0 | wcs | delay | delay_ns - | run failed after 131 s: delay: slices decided [False, True, False] at -5 mV overdrive | - |
| ss_1v32_0c | ss | 1.32 | 0 | wcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.136, power_mw 3.288, ref_disturbance_mv 11.51 | none | 886.7 |
| ss_1v32_0c | ss | 1.32 | 0 | wcs | bias | startup_ns 237, operating_points 1, end_spread_pct 2.462e-06 | none | 379.9 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | delay | delay_ns 0.9458 | none | 137.4 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.137, power_mw 2.611, ref_disturbance_mv 7.994 | none | 790 |
| ff_1v08_70c | ff | 1.08 | 70 | bcs | bias | startup_ns 283.1, operating_points 1, end_spread_pct 3.178e-05 | none | 347.8 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | delay | delay_ns 1.175 | none | 108.9 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.286, power_mw 2.267, ref_disturbance_mv 8.145 | none | 891.9 |
| sf_1v08_0c | sf | 1.08 | 0 | typ | bias | startup_ns 267.8, operating_points 1, end_spread_pct 1.587e-05 | none | 425.8 |
| fs_1v08_0c | fs | 1.08 | 0 | typ | delay | delay_ns - | run failed after 128 s: delay: slices decided [False, False, False] at +5 mV overdrive | - |
| fs_1v08_0c | fs | 1.08 | 0 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.341, power_mw 2.229, ref_disturbance_mv 7.303 | none | 814.4 |
| fs_1v08_0c | fs | 1.08 | 0 | typ | bias | startup_ns 273.7, operating_points 1, end_spread_pct 2.829e-06 | none | 408.3 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | delay | delay_ns 0.7505 | none | 124.3 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.03, power_mw 3.402, ref_disturbance_mv 10.72 | none | 876 |
| sf_1v32_70c | sf | 1.32 | 70 | typ | bias | startup_ns 257.5, operating_points 1, end_spread_pct 1.441e-05 | none | 375.6 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | delay | delay_ns 0.7518 | none | 153.9 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 3.057, power_mw 3.685, ref_disturbance_mv 9.965 | none | 824.7 |
| fs_1v32_70c | fs | 1.32 | 70 | typ | bias | startup_ns 251.8, operating_points 1, end_spread_pct 3.56e-06 | none | 388.8 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | delay | delay_ns 0.6083 | none | 117.4 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | codes | correct_centres 16, wrong_cycles 0, code_valid_ns 2.939, power_mw 4.746, ref_disturbance_mv 11.09 | none | 808.1 |
| ff_wcs_1v32_0c | ff | 1.32 | 0 | wcs | bias | startup_ns 193.1, operating_points 1, end_spread_pct 1.287e-06 | none | 340.9 |

## Command

The table was written on 2026-12-24, at commit 9ab2d6a, by

    python3 scripts/crossings.py -j 2

Each run keeps its deck, log and figures in build/crossings/CROSSING/BENCH.
