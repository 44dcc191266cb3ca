# A late decision stops the transient with "timestep too small"

In the CI run of commit e274b0d, trim_range stopped at tt (821.8 ns) and at ff_cold (351.7 ns) with `Timestep too small ... trouble with node "xclock.clk_b"`, which failed the run. Earlier runs had stopped the same way in offsets at a 1 mV resolution and in delay at ss_cold.

A replay of the ff_cold session from its log stops at the same time every run, with KLU and with the sparse solver alike. The step before the stop was 55 to 69 ps, and the step then fell by factors of 8 to 2.5e-22 s, so Newton failed at every step size rather than the error control. In that cycle the bisection had put the input within about 0.1 mV of the threshold, and the detector only began to rise 0.73 ns after the clock edge, while hdr was still rising. clk_b itself sat at 2 uV, where only the absolute voltage tolerance applies, and a DC sweep of the clk_b inverter's nMOS through zero drain voltage is smooth. No cell-level cause was found. Estimated loads on the clock driver's inner nodes, moving the clock driver's line in the deck, or 0.5 mV more input each let the replay pass, but in every passing replay the last decision went the other way, so none of them was shown to remove the cause.

Every stop seen so far, 43 of them over the CI runs of commits e274b0d and e9c3f5b and the helper replays, names clk_b, the first inverter on clk. Two remedies were tried and dropped. A session that met a stop was replayed from its start with a smaller step cap (commit e9c3f5b), which carried five runs of the CI run through, but the sign-off voids every run in which ngspice printed an error, so the replay served nothing. At the failing point of fixture_agreement at ff_cold, the first replay met the same stop at the same time, because the steps there were already below the scaled cap. A replay of that session by hand passed the point with `option reltol=1e-4`, but that tolerance costs 2.2 times the CPU of a cycle (two cycles of the fixture at tt, 84.5 s against 38.7 s). `option itl4=40` and `option vntol=1e-5` met the same stop at the same time.

clk_b carried no wiring capacitance, like every node inside the clock driver, which the schematic should carry in any case. The driver now has estimated wire loads on its inner nodes (0.5 to 2 fF), and the CI run of commit 97ef93f met no stop. A stop needs a nearly metastable decision at a particular time point, so one clean run shows the stop is rarer, not that it is gone.
