# Trim controller

trim_ctrl runs the production trim search of one slice at a time on clk and holds the fifteen trim codes that drive the macro's 90 trim pins. The tester holds the differential input at the ideal threshold of slice n, (2n - 14) / 14 x (vrefp - vrefn), and starts a search with n. The controller then finds the code that leaves the slice's threshold within one step below the input on the model (on the transistors, see the datasheet's Trim procedure). Its search is that of trim_search in nakedflash/search.py with a majority of 7.

The logic is rtl/trim_ctrl.sv. It is synthesised and routed with the kit's standard cells by the stock OpenROAD flow in flow/.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 200 MHz macro clock |
| rst_n | input | 1 | Asynchronous reset, active low |
| start | input | 1 | Starts a search at the next rising edge of clk while busy is low |
| slice | input | 4 | Index of the slice to trim, 0 to 14, read with start |
| therm | input | 15 | Slice decisions, therm[n] is therm_NN |
| trim | output | 90 | trim[6n+5:6n] drives trim_NN_5 to trim_NN_0, the code c of slice n in two's complement |
| busy | output | 1 | High while a search runs |
| done | output | 1 | High from the end of a search until the next start or reset |
| out_of_range | output | 15 | out_of_range[n] is set when the search of slice n ended at an end of the trim range |

The parameter SETTLE (default 8) is the number of clock cycles that the trim fingers are given to settle after each code change, and it must be at least 1. The slice's finger gates stay on the reference lines, and a code change only steers their drains, so the slice settles well inside the 20 cycles that the design review allows. Bisections of slice 7 at tt taken straight after a code change and after 8 cycles of settling agreed within 0.75 mV (doc/failures/lsb-chain-transient-weight.md).

## Search

The controller works on the offset-binary code u = c + 32 and drives the pins with bit 5 of u inverted, so the pins carry c in two's complement. A search starts from u = 0 and handles bits 5 to 0 in turn:

1. The bit is set on trial and the trial code is driven onto the slice's pins.
2. SETTLE cycles pass.
3. Seven decisions of therm_n are taken, one a cycle.
4. The bit is kept when at least 4 of them are high, which means the input is above the threshold.

The first trial is therefore code 0 rather than -32, which avoids the sign-bit failure of finding 4. The other slices keep their codes and flags during the search.

Each line of therm is sampled on the falling edge of clk, 2.5 ns after the rising edge that made the decision. therm is valid at most 1.5 ns after that edge and holds until after the next one, so the sample has margin on both sides. The sample is registered on the next rising edge and counted on the one after. Counting the rising edge that puts a trial code on the pins as edge 0 (for bit 5, the edge that accepts start), a bit takes these edges at the default SETTLE of 8:

| Event | Rising edge of clk |
|---|---|
| Trial code on the pins | just after edge 0 |
| Decisions that are counted | made at edges 8 to 14 |
| Next trial code on the pins, or the final code | just after edge 16 |

A bit takes SETTLE + 8 cycles and a search 6 x (SETTLE + 8) cycles, which is 96 cycles (480 ns) at the default. busy rises at edge 0 and falls at edge 96, when done rises and the final code appears on the pins. A new start is accepted from edge 97 on, so the fifteen slices take at least 15 x 97 cycles.

## Out-of-range flag

out_of_range[n] is set when the final code is +31 and the last decision said the input is still above the threshold, or when the final code is -32 and the last decision said the input is still below it. The flag is cleared when a search of that slice starts and is written when the search ends.

Note that a search ends at +31 only by keeping bit 0, and at -32 only by dropping it, so every search that ends at an end code is flagged. The search never decides at -32 itself, and a decision above at +31 does not tell how far the input lies beyond. A flagged slice may therefore still be trimmed to within one step, and you should treat the flag as "not known to be trimmed".

## Start while busy

A start while busy is high is ignored, whatever the index, and the running search goes on unchanged. A start with an index above 14 is ignored while idle too. start is read at every rising edge while busy is low, so a start held high past the end of a search starts a new one. You should therefore pulse start for one cycle.

## Reset

rst_n low sets every code to 0 (pins 000000), clears every flag and clears busy and done. Assertion is asynchronous and works without a clock. Release rst_n synchronously to clk, because the flow times its release against clk like any other input.

## Verification

ctrl_bench runs tb/trim_ctrl_tb.sv in Icarus Verilog around the real-number model model/nakedflash.sv. The bench writes one parameter file for each of twelve sets into its run folder and runs the simulation once for each set. Every set resets the controller, checks the reset state, checks that a start with index 15 is ignored and then searches all fifteen slices once. In one search of every set, start is raised twice while busy, once for two cycles and once for one, with the index of another slice.

| Sets | Offsets and steps | Noise |
|---|---|---|
| clean0 to clean8 | -80, -40, -10, -1.1, -1.0, 0, +10, +40 and +70 mV at steps of 1.5, 2.1 and 3 mV, each pair five times across the slices | none |
| noise300 | the same pairs | 300 uV rms |
| noise500, noise1500 | final threshold within half a sigma of the input, steps of 1.5, 2.1 and 3 mV | 500 and 1500 uV rms |

The model's decision delay is 1 ns + 0.1 ns x ln(0.5 V / overdrive), which reaches 1.46 ns at 5 mV, so a controller that sampled therm too early would fail. Every search is judged in two ways:

- The bench samples therm_n on the same falling edges as the controller and counts the same seven decisions. It checks the trial code on the pins at every cycle, that the bit kept is the majority of those decisions, and that the flag follows the rule above.
- Without noise, the final code and flag must equal those of the same search run on the model's own thresholds. With noise, the final code must be one that the search can reach when every decision within 4 sigma of the threshold goes either way.

The reset test tb/trim_ctrl_reset_tb.sv checks every output bit for X or Z, and for its reset value, after a reset from power-up, a reset in the middle of a search, a reset with the clock stopped and a reset held while start, slice and therm are X.

The flow (python3 flow/run.py) synthesises the controller with read_slang and runs the stock flow to the final report with CORNERS = slow fast. It then times the routed database with its extracted parasitics once for each Liberty corner, with flow/constraint.sdc and its 5 % derate, and reports the worst slacks of the two.

## Results

These figures come from `signoff sim signoff/nakedflash.toml BENCH --corner tt -j 2 --out RUN` for each bench, and from `python3 -m pytest tests/test_ctrl.py`.

| Bench | Figure | Result | CPU time |
|---|---|---|---|
| ctrl_bench | failures | 0 of 204 trials | 5.5 s |
| ctrl_reset | unknown_outputs | 0 | 0.17 s |
| ctrl_flow | route_violations | 0 | 393 s |
| ctrl_flow | setup_slack_ns | 0.462 ns, at the slow corner | |
| ctrl_flow | hold_slack_ns | 0.112 ns, at the fast corner | |
| pytest | tests/test_ctrl.py | 26 passed | under 1 s |

The routed controller has 1074 cells besides fill on a die of 90,740 um2, and most of the flow's CPU time goes to global and detailed routing.

In ctrl_bench, 23 searches ended flagged, all of them at offsets of -80 and +70 mV with steps of 1.5 and 2.1 mV. At 3 mV those offsets are within the trim range and no flag was raised. The noise sets had 44 vote windows in which the seven decisions were split.

The planted fault tests/faults/trim_sign_not_inverted.patch drives the pins without inverting bit 5. With it applied to a copy of the tree, `python3 benches/ctrl_bench.py` reports 192 failures in 204 trials.
