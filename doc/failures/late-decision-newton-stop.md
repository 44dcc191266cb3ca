# A late decision stops the transient with "timestep too small"

In the CI run of commit e274b0d, trim_range stopped at tt (821.8 ns) and at ff_cold (351.7 ns) with `Timestep too small ... trouble with node "xclock.clk_b"`, which failed the run. Earlier runs had stopped the same way in offsets at a 1 mV resolution and in delay at ss_cold.

A replay of the ff_cold session from its log stops at the same time every run, with KLU and with the sparse solver alike. The step before the stop was 55 to 69 ps, and the step then fell by factors of 8 to 2.5e-22 s, so Newton failed at every step size rather than the error control. In that cycle the bisection had put the input within about 0.1 mV of the threshold, and the detector only began to rise 0.73 ns after the clock edge, while hdr was still rising. clk_b itself sat at 2 uV, where only the absolute voltage tolerance applies, and a DC sweep of the clk_b inverter's nMOS through zero drain voltage is smooth. No cell-level cause was found. Estimated loads on the clock driver's inner nodes, moving the clock driver's line in the deck, or 0.5 mV more input each let the replay pass, but in every passing replay the last decision went the other way, so none of them was shown to remove the cause.

Since a stop needs a nearly metastable decision and a particular set of time points, the paused session (nakedflash/ngspice.py) now restarts ngspice when it meets one and replays every command from the start with the step cap scaled by 0.8, at most twice. The replay is written into the session log and to the bench's progress output. A stop that survives two replays still fails the run.
