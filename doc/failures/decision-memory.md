# Memory of the last decision

With the steered fingers in place, a bisection of slice 7 at typical that ran one cycle at +50 mV before every step gave -13.5 mV, and one that ran a cycle at -50 mV first gave +17.9 mV. The slice remembered its last decision with a hysteresis of 31 mV.

Two effects added up. The loser's latch drain node is charged to about vdd - Vt through its evaluate switch, and in reset that charge is dumped into its bank drain, which then decays through the bank with a time constant near 1 ns. The large latch nMOS gate couples that decay into the opposite output, so the output of the last winner started the next evaluation about 0.1 mV low, which the latch amplifies as a head start.

The fix adds two clamps that pull da and db to vss while the slice resets, and an equalizing pMOS between outa and outb, both driven from the reset phase. The same two bisections then gave 2.8 mV and 3.7 mV at code 0, so the hysteresis fell below 1 mV. The finding 16 run of the review table repeats this measurement.
