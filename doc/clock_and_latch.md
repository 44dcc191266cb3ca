# Clock driver and SR latch

## Clock phase driver

The clock driver (cells/clock_driver.spice) makes the two slice phases and the register clock from clk. A slice evaluates while clk is high and resets while clk is low. clkr drives the gates of the pMOS reset switches, which precharge the slice outputs while clkr is low. clke drives the gates of the nMOS evaluate switches, which conduct while clke is high.

clkr is OR(clk, clk_delay) and clke is AND(clk, clk_delay), where clk_delay is clk through two inverters. At the rising edge of clk, clkr rises at once and clke waits for clk_delay. At the falling edge, clke falls at once and clkr waits for clk_delay. The reset switches are therefore off before the evaluate switches turn on, and the evaluate switches are off before the reset switches turn on again. The non-overlap is a fixed gate delay and does not sense the lines, so a heavier clkr line than the one simulated eats directly into it.

Each output stage has separate gates for its pMOS and its nMOS. The clke pMOS is driven by NAND(clk, clk_delay) and the clke nMOS by the inverse of clk. The clkr pMOS is driven by the inverse of clk and the clkr nMOS by NOR(clk, clk_delay). On the late edge of a phase the device that turns on waits for clk_delay, long after the other device is off. This keeps the crowbar current of the large output devices small.

clk_reg is clk through three inverters. Its rising edge, which clocks the encoder register, follows the falling edge of clk, 2.5 ns after the rising edge at 200 MHz.

The cell contains 26 sg13_lv transistors and no kit cells.

| Port | Direction | Description |
|---|---|---|
| clk | input | 200 MHz clock, high phase evaluates |
| clkr | output | Reset switch gates, low while the slices precharge |
| clke | output | Evaluate switch gates, high while the slices evaluate |
| clk_reg | output | Inverse of clk for the four encoder flip-flops |
| vdd, vss | supply | 1.08 to 1.32 V |

| Stage | nMOS (um) | pMOS (um) | Reason |
|---|---|---|---|
| delay1, delay2 | 1.5 | 3 | Two stages set the non-overlap to about 40 ps at ff_cold |
| clke pMOS gate (NAND) | 8 + 8 stacked | 8 on clk, 0.5 on clk_delay | Fast pull-down of a 40 um gate, the clk_delay pMOS only holds the node |
| clke nMOS gate (inverter) | 3 | 6 | Fanout of about 2, so the clke fall starts early |
| clkr pMOS gate (inverter) | 6 | 12 | Early clkr rise, where the non-overlap starts |
| clkr nMOS gate (NOR) | 4 on clk, 0.5 on clk_delay | 10 + 10 stacked | The clk_delay nMOS only holds the node |
| clke output | 20, 4 fingers | 40, 4 fingers | About 0.5 pC of switch gates and line |
| clkr output | 20, 4 fingers | 48, 4 fingers | Sized for the full slice load on clkr (below) |
| clk_reg chain | 0.5, 1, 2 | 1, 2, 4 | Light load on clk, four flip-flop clock pins at the end |

Every device has L = 0.13 um. The output devices use the junction areas of a four-finger layout with shared drains.

## SR latch

The SR latch (cells/sr_latch.spice) holds the slice decision for the whole cycle. It is a cross-coupled NOR2 pair, with q = NOR(reset, qb) and qb = NOR(set, q). set and reset come from the slice's two output inverters and are active high. Only one of them rises in an evaluation, and both are low while the slice resets, so the latch then holds the last decision. q drives the thermometer line.

A rising set reaches q only after qb has fallen, and at ss and 1.08 V the q pull-up through its series pMOS starts only when qb is near vdd/2. The NOR pair alone therefore missed the 0.15 ns budget at ss. One nMOS follower from vdd to q, gated by set, lifts q in one stage, and its mirror on qb is gated by reset. Each follower turns off once its output is high, and it cannot fight the pull-down because set and reset are never high together.

The two halves are identical, so set and reset load the slice inverters equally. The cell contains 10 sg13_lv transistors, all with L = 0.13 um.

| Port | Direction | Description |
|---|---|---|
| set | input | Inverted outa, high when the input is above the threshold |
| reset | input | Inverted outb, high when the input is below the threshold |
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

## Results

The testbenches are plain ngspice decks. Run them from the repository root:

```
SPICE_USERINIT_DIR=build/spiceinit ngspice -b benches/sr_latch.sp
SPICE_USERINIT_DIR=build/spiceinit ngspice -b benches/clock_driver.sp
```

Both decks run at tt, 27 C and 1.2 V as committed. For the other corners you edit the `.lib` section (mos_ss or mos_ff), `.temp` and `.param vdd` in a copy of the deck. Every figure below was printed by these two commands at the corner named in its column.

benches/sr_latch.sp drives set and reset through slice-like inverters (0.5/1 um) from ideal 100 ps edges on outa and outb. q carries 10 fF of line and one sg13g2_inv_1 input, and qb carries nothing else. The delay runs from set (or reset) crossing vdd/2 to q (or qb) crossing vdd/2, in the third and fourth cycles.

| Figure | tt, 27 C, 1.2 V | ss, 0 C, 1.08 V | ss, 70 C, 1.08 V | ff, 0 C, 1.32 V | Target |
|---|---|---|---|---|---|
| set_to_q_ns | 0.085 | 0.139 | 0.136 | 0.056 | |
| reset_to_qb_ns | 0.078 | 0.128 | 0.126 | 0.051 | |
| latch_delay_ns | 0.085 | 0.139 | 0.136 | 0.056 | 0.15 at ss |

benches/clock_driver.sp drives clk from an ideal source with 80 ps edges through 100 ohm. Each of the 15 slices loads clkr with two 2 um reset pMOS and clke with two 6 um evaluate nMOS, whose drains sit on 150 fF output nodes. One latch node returns to vss through 5 kohm and the other has no path, like the winning and the losing side. The lines carry a 100 fF wire estimate each, and clk_reg carries four sg13g2_dfrbp_1 clock pins and 20 fF.

A reset switch counts as off when clkr is above vdd - 0.4 V, and an evaluate switch as on when clke is above 0.4 V. 0.4 V is the constant-current threshold of a 0.13 um device at ff and 0 C, the lowest of the four corners, so the same levels are used at every corner. The charges are the supply charge through each output pMOS over one clock period, which includes the crowbar current of both edges. power_uw is the driver's average supply power over three periods, without the loads' own supply.

| Figure | tt, 27 C, 1.2 V | ss, 0 C, 1.08 V | ss, 70 C, 1.08 V | ff, 0 C, 1.32 V | Target |
|---|---|---|---|---|---|
| edge_clke_ps | 70 | 100 | 104 | 49 | 100 at tt, 150 at ss |
| edge_clkr_ps | 48 | 67 | 71 | 35 | 100 at tt, 150 at ss |
| nonoverlap_rise_ps | 95 | 158 | 159 | 60 | 40 or more at ff |
| nonoverlap_fall_ps | 75 | 135 | 133 | 44 | 40 or more at ff |
| clk_to_clke_ps | 191 | 287 | 289 | 135 | |
| clk_reg_delay_ps | 139 | 208 | 208 | 98 | |
| charge_clke_fc | 562 | 479 | 481 | 650 | |
| charge_clkr_fc | 339 | 292 | 293 | 391 | |
| power_uw | 334 | 260 | 260 | 422 | |

### Full slice load on clkr

The slice also hangs an equalizer pMOS (2 um) and a clamp inverter (1/2 um) on clkr, and uses 4 um reset switches. Set `.param full_slice_load=1` in the clock driver deck to add them. The same command then prints:

| Figure | tt, 27 C, 1.2 V | ss, 0 C, 1.08 V | ss, 70 C, 1.08 V | ff, 0 C, 1.32 V |
|---|---|---|---|---|
| edge_clke_ps | 70 | 100 | 104 | 49 |
| edge_clkr_ps | 75 | 103 | 108 | 58 |
| nonoverlap_rise_ps | 74 | 130 | 130 | 45 |
| nonoverlap_fall_ps | 85 | 151 | 150 | 52 |
| clk_to_clke_ps | 191 | 287 | 289 | 135 |
| clk_reg_delay_ps | 139 | 208 | 208 | 98 |
| charge_clke_fc | 560 | 476 | 479 | 648 |
| charge_clkr_fc | 626 | 536 | 537 | 722 |
| power_uw | 404 | 313 | 314 | 511 |

## Limits

The driver's power at tt is above the 0.3 mW share that the power budget gives it, with either load. The two output stages draw about two thirds of it (charge_clke_fc plus charge_clkr_fc, at 1.2 V and 200 MHz), mostly for the switch gates and the wire estimates. The rest goes to the predrivers and clk_reg.

The non-overlap at ff_cold has about 4 ps of margin on the falling edge with the default load and on the rising edge with the full slice load. If clkr gets heavier, for example after extraction, you must rerun the clock driver deck at ff_cold first.

The latch delay assumes one kit-cell input on each thermometer line. With five sg13g2_inv_1 inputs on q instead of one, benches/sr_latch.sp gave 0.173 ns at ss and 0 C, so a line that feeds several encoder gates must be checked against the budget.
