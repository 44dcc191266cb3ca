# Clock driver and SR latch

## Clock phase driver

The clock driver (cells/clock_driver.spice) makes the five slice phases and the register clock from clk. The slices evaluate while clk is high and reset while clk is low. Each phase line runs along all fifteen slices, and the top level carries a 100 fF wire estimate on each of them.

| Phase | Logic | In reset | In evaluation | Gates driven |
|---|---|---|---|---|
| rst | NOR(clk, clk_short) | high | low | Equalizer nMOS of every slice |
| rstb | OR(clk, clk_short) | low | high | Equalizer pMOS of every slice |
| pub | OR(clk, clk_long) | low once clk_long has fallen | high | Switches of both pull-ups of every slice |
| hdrb | inverse of clk | high | low | Header of every slice's latch pMOS pair |
| hdr | inverse of hdrb | low | high | Detector feet, detector restore pMOS and bank-drain tie of every slice |
| clk_reg | inverse of clk, three stages | high | low | Clock pins of the four encoder flip-flops |

Three internal clocks feed the gates. clk_b is the inverse of clk and clk_short is clk_b inverted once more. clk_long is clk_b through a chain of five more inverters, the first three with L = 0.4 um to make a long delay. The last two are short devices that sharpen the clk_long edge before it reaches the NOR.

At the rising edge of clk the slice is released. rst and hdrb fall one stage after clk, so the equalizer's nMOS opens as the header joins the latch pMOS pair. rstb, pub and hdr follow one stage later. They open the equalizer's pMOS, cut the pull-ups and enable the detectors and the bank-drain tie.

At the falling edge the order is chosen so that the decision is held before the outputs are disturbed. hdrb rises first, one stage after clk, so the latch pMOS leave before anything else changes. hdr falls at the second stage, which turns the detectors off and restores them, so above and below fall and the SR latches hold. rst rises at the third stage, because its rise waits for clk_short, and rstb falls at the fourth, so the equalizer closes only after the header is off. pub stays high until clk_long falls, which holds the reset current off for the first part of the reset. clk_reg rises three stages after the falling edge of clk.

In each NOR the device on clk is the large one and sets the early edge, while the device on clk_short or clk_long only holds the node until the delayed clock arrives. The late edge rises through the stacked pMOS, whose second gate is the delayed clock.

| Stage | nMOS (um) | pMOS (um) | Reason |
|---|---|---|---|
| clk_b inverter | 1 | 2 | First stage of the short, long and register paths |
| clk_short inverter | 2 | 4 | Drives the second inputs of the two reset NORs |
| Long chain, stages 1 to 3 | 0.3, L = 0.4 | 0.6, L = 0.4 | Slow stages that delay the pull-ups' turn-on |
| Long chain, stages 4 and 5 | 0.5 | 1 | Sharpen the clk_long edge for the NOR |
| rst NOR | 6 on clk, 0.5 on clk_short | 8 + 8 stacked | Fifteen 2 um equalizer nMOS gates and the line, fast fall at the release |
| Predriver NOR of rstb | 3 on clk, 0.5 on clk_short | 2 + 2 stacked | Drives the rstb inverter |
| rstb inverter | 4 | 16, ng = 2 | Fifteen 4 um equalizer pMOS gates and the line, fast rise at the release |
| Predriver NOR of pub | 3 on clk, 0.5 on clk_long | 2 + 2 stacked | Drives the pub inverter |
| pub inverter | 4 | 16, ng = 2 | Thirty 2 um pull-up switch gates and the line |
| hdrb inverter | 8 | 12, ng = 2 | Fifteen 12 um header gates and the line |
| hdr inverter | 2 | 4 | Thirty 1.2 um detector feet, thirty 0.3 um restore pMOS, fifteen 1 um ties and the line |
| clk_reg chain | 0.5, 1 | 1, 2 | Four flip-flop clock pins and their wire |

Every other device has L = 0.13 um. pMOS wider than 8 um are drawn with two fingers (doc/failures/wide-pmos-finger.md). The cell contains 38 sg13_lv transistors and no kit cells.

| Port | Direction | Description |
|---|---|---|
| clk | input | 200 MHz clock, high phase evaluates |
| rst, rstb | output | Equalizer gates, on while the slices reset |
| pub | output | Pull-up switch gates, low while the reset current flows |
| hdr | output | Detector feet, detector restore and bank-drain tie, high while the slices evaluate |
| hdrb | output | Header gates, low while the slices evaluate |
| clk_reg | output | Inverse of clk for the four encoder flip-flops |
| vdd, vss | supply | 1.08 to 1.32 V |

The driver runs in every macro and fixture bench with the load of all fifteen slices. A rig with fewer slices must keep the absent slices' gates on rst, rstb, hdr and hdrb, because the edges are otherwise too fast and the threshold moves (doc/failures/slice-rig-clock-load.md). benches/clock_driver.sp was written for the earlier two-phase driver (clkr and clke) and has not been updated, so the five-phase driver has no edge, delay or power figures of its own yet.

## SR latch

The SR latch (cells/sr_latch.spice) holds the slice decision for the whole cycle. It is a cross-coupled NOR2 pair, with q = NOR(reset, qb) and qb = NOR(set, q). set is the slice's above output and reset its below output, both active high. Only one of them rises in an evaluation, and both are low while the slice resets, so the latch then holds the last decision. q drives the thermometer line.

A rising set reaches q only after qb has fallen, and at ss and 1.08 V the q pull-up through its series pMOS starts only when qb is near vdd/2. The NOR pair alone therefore missed the 0.15 ns budget at ss (doc/failures/sr-latch-delay.md). One nMOS follower from vdd to q, gated by set, lifts q in one stage, and its mirror on qb is gated by reset. Each follower turns off once its output is high, and it cannot fight the pull-down because set and reset are never high together.

The two halves are identical, so set and reset load the slice's output inverters equally. The cell contains 10 sg13_lv transistors, all with L = 0.13 um.

| Port | Direction | Description |
|---|---|---|
| set | input | Slice output above, high when the input is above the threshold |
| reset | input | Slice output below, high when the input is below the threshold |
| q | output | Decision, drives the thermometer line |
| qb | output | Inverse of q |
| vdd, vss | supply | 1.08 to 1.32 V |

| Device (each half) | Width (um) | Reason |
|---|---|---|
| Input nMOS (reset on q, set on qb) | 1.5 | Pulls the output down in one stage |
| Input pMOS, supply side of the stack | 3 | Already on when the other output falls, twice the output-side device |
| Feedback pMOS, output side of the stack | 1.5 | Finishes the rise to vdd, its gate loads the other output |
| Feedback nMOS | 0.3 | Only holds the output low |
| Follower nMOS | 1 | Lifts the output in one stage |

### Delay

The testbench is a plain ngspice deck. Run it from the repository root:

```
SPICE_USERINIT_DIR=build/spiceinit ngspice -b benches/sr_latch.sp
```

The deck runs at tt, 27 C and 1.2 V as committed. For the other corners you edit the `.lib` section (mos_ss or mos_ff), `.temp` and `.param vdd` in a copy of the deck. It drives set and reset through 0.5/1 um inverters from ideal 100 ps edges on outa and outb. q carries 10 fF of line and one sg13g2_inv_1 input, and qb carries nothing else. The delay runs from set (or reset) crossing vdd/2 to q (or qb) crossing vdd/2, in the third and fourth cycles.

Every figure below was printed by this command at the corner named in its column. cells/sr_latch.spice and the deck have not changed since, but the slice's output inverters are now 0.6/1.2 um, slightly stronger than the deck's, and the deck has not been rerun with them.

| Figure | tt, 27 C, 1.2 V | ss, 0 C, 1.08 V | ss, 70 C, 1.08 V | ff, 0 C, 1.32 V | Target |
|---|---|---|---|---|---|
| set_to_q_ns | 0.085 | 0.139 | 0.136 | 0.056 | |
| reset_to_qb_ns | 0.078 | 0.128 | 0.126 | 0.051 | |
| latch_delay_ns | 0.085 | 0.139 | 0.136 | 0.056 | 0.15 at ss |

The latch delay assumes one kit-cell input on each thermometer line. With five sg13g2_inv_1 inputs on q instead of one, the same deck gave 0.173 ns at ss and 0 C, so a line that feeds several encoder gates must be checked against the budget.
