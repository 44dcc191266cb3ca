# Crowbar current in the phase output stages

The first clock driver ended each phase in a plain inverter, driven by a NAND2 for clke and a NOR2 for clkr, with the non-overlap taken from clkr and clke through sensing inverters. The stacked gates drove the large inverter inputs with slow edges, so both output devices conducted together for much of every transition. The clke inverter drew far more charge than the line needed, the driver was above its 0.3 mW share at tt, and the clke rise was above 100 ps at tt. The sensing loop also added four gate delays to the non-overlap.

The fix drives the pMOS and the nMOS of each output stage from separate gates. On the late edge of a phase the gate that turns its device on waits for clk_delay, long after the other device is off. On the early edge both gates are one stage from clk, and the gate that turns a device off has the lighter load per unit of drive, so it switches first and the overlap stays short. The sensing loop was replaced by the two-inverter clk_delay.
