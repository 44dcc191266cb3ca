# Reset phase too weak for the full slice load

The first sizing of the clkr stage met every target with the 30 reset switches of 2 um alone. It had a 28/12 um output stage, a 4/8 um inverter and a 6 um NOR stack on the output gates, and a 0.8/1.6 um delay1. With the load that the slice actually puts on clkr (two 4 um reset switches, a 2 um equalizer pMOS and a 1/2 um clamp inverter per slice, full_slice_load=1), benches/clock_driver.sp gave a rising non-overlap of 26 ps at ff_cold and a clkr edge of 162 ps at ss_cold. Both are outside their targets.

The clkr line then carries more than twice the gate charge, so it rose later and the fixed delay of clk_delay no longer covered it. The clkr output stage was enlarged to 48/20 um with its predrivers, which brings the clkr edge back below 150 ps at ss. Because clkr now rises earlier, the first delay inverter could be made faster, so clk_to_clke grew by only about 2 ps.

Note that this delay-based non-overlap does not sense clkr. If the clkr load grows again, rerun the bench at ff_cold with that load before anything else.
