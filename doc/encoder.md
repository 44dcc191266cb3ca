# Encoder

The encoder turns the fifteen slice outputs into the 4-bit code. It is built from IHP SG13G2 standard cells only. A vote of three neighbouring lines removes bubbles, the corrected thermometer word is encoded straight to Gray code, four sg13g2_dfrbp_1 register the Gray word on the rising edge of clk_reg, and two levels of sg13g2_xor2_1 convert the registered word to binary at the pins.

The structural netlist is rtl/encoder.sv. The SPICE subcircuit cells/encoder.spice is typed from it by scripts/encoder_spice.py and must never be edited by hand.

## Ports

| Port | Direction | Description |
|---|---|---|
| therm_00 to therm_14 | input | Slice n is high when the input is above threshold n |
| clk_reg | input | Register clock, captures on the rising edge |
| code_0 to code_3 | output | Binary code 0 to 15, code_0 is the LSB |
| vdd, vss | supply | Last in the SPICE subcircuit. The kit's Verilog cell models have no supply pins, so the Verilog module has none either |

For code k a clean word has therm_00 to therm_(k-1) high and the other lines low.

## Bubble correction

Corrected line n is the majority of therm lines n-1, n and n+1. A high line is assumed below line 0 and a low line above line 14, so corrected line 0 is therm_00 | therm_01 and corrected line 14 is therm_13 & therm_14.

Each majority is split into a nand2 of the two neighbours (pair_NN) and an o21ai of the neighbours with the centre line (vote_NN), and the corrected line is the nand2 of these two. A Gray gate that needs a corrected line inverted takes pair_NN and vote_NN directly, so only the eight lines that are used true get their own nand2 (fixed_NN).

An isolated flipped bit is voted away. A flipped bit at the boundary between the ones and the zeros gives the clean word of the neighbouring code. A flipped bit one line away from the boundary swaps places with the line between, so the boundary moves by one line. A single bubble therefore moves the code by at most one LSB, and the proof checks this for every such word.

## Gray encoding

Every corrected line t feeds exactly one Gray bit.

| Gray bit | Corrected lines | Function |
|---|---|---|
| g3 | 7 | t7 |
| g2 | 3, 11 | t3 & !t11 |
| g1 | 1, 5, 9, 13 | t1 & !t5 \| t9 & !t13 |
| g0 | 0, 2, 4, 6, 8, 10, 12, 14 | t0 & !t2 \| t4 & !t6 \| t8 & !t10 \| t12 & !t14 |

The Gray word is registered rather than a binary one because a therm line that settles late then moves a single register input. A register that captures during the transition holds either the old code or the new one, and the two differ by one LSB. Binary decoded from the thermometer word moves all four bits at mid-scale (7 to 8), and a register that catches only some of them can hold any code from 0 to 15.

## Register and binary conversion

The four registers have no functional reset. Their RESET_B pins are held high by one sg13g2_tiehi, and the first rising edge of clk_reg loads them.

The binary code is b3 = g3, b2 = b3 ^ g2, b1 = b2 ^ g1 and b0 = b1 ^ g0. It is built as a tree of six xor cells, two levels deep, so that no xor output drives more than one xor input. The xor inputs come from the Q_N outputs where they can, because Q_N switches one stage before Q. A plain chain would put three xor levels after the register.

## Timing

| Requirement | Limit |
|---|---|
| therm to register D input, slow corner | 0.6 ns |
| clk_reg rising edge to code valid at the pins, typical | 0.5 ns |

The longest therm path is four gates deep (o21ai, nand2, nand3, nand4). No committed bench measures the slow-corner figure yet. The capture run below measures the typical clock-to-code figure.

## Exhaustive proof

The testbench tb/encoder_tb.sv simulates rtl/encoder.sv with the kit's Verilog cell models in Icarus Verilog. It applies each of the 32,768 thermometer words, clocks clk_reg and reads the code. It checks that:

- every clean word gives exactly its code,
- every word one bit away from a clean word gives a code within one LSB of that clean word's code,
- no code bit is ever X or Z.

It counts 16 clean words and 196 single-bubble words, and stops with $fatal if either count differs, so a check that never ran cannot pass. Run it from the repository root with either command:

```
make encoder-proof
python3 -m pytest -s tests/test_encoder.py
```

The run ends with `32768 passed, 0 failed`. You need Icarus Verilog 13, because version 12 reads every code as X with the kit's flip-flop models. The pytest fails rather than skips when iverilog is missing. It also regenerates the netlist and requires it to match cells/encoder.spice.

## Netlist generation

Regenerate cells/encoder.spice after every change to rtl/encoder.sv:

```
make encoder-spice
```

The script maps the named connections of every Verilog instance onto the port order of its kit cell, which it reads from the kit's sg13g2_stdcell.spice. Positional connections are not supported, and instance names must start with x. An empty connection such as `.Q()` becomes a net named after the instance and pin.

The block is assumed to be placed compactly, so only two kinds of net get wire estimates. The clk_reg net along the register row gets 3 fF, and each of the six term nets that run from the lines to the Gray bit 0 and bit 1 gates gets 2 fF. The therm wires from the slices belong to the top level.

## Capture run

benches/encoder_capture.sp checks the Gray register at the typical corner (mos_tt, 1.2 V, 27 C) on the kit cells' transistors. Lines 0 to 6 are held high and lines 8 to 14 low through 1 kohm each. Line 7 is driven by an sg13g2_buf_1, and every therm line carries 10 fF. clk_reg comes from an ideal source with 80 ps edges through 100 ohm at 200 MHz, and each code pin drives one sg13g2_buf_1 input.

Line 7 rises once every two periods, 20 ps later each time relative to the capture edge, from 300 ps before it to 300 ps after it (31 steps). It falls again 1.5 ns after each rise, so the capture in between reloads code 7 and every step starts from there. The code is read 0.5 ns after each capture. A code pin counts as valid when it has settled within 10 % of the supply of its final level.

Run it from the repository root, because the deck includes cells/encoder.spice by a relative path:

```
make encoder-capture
```

| Figure | Value |
|---|---|
| wrong_codes (neither 7 nor 8 at 0.5 ns, all 62 captures) | 0 |
| code_valid_ns (worst capture) | 0.469 |
| code_valid_settled_ns (captures where line 7 had been low for over 3 ns) | 0.454 |
| codes_8 (steps that captured code 8) | 4 |
| therm_07 edge at the pin relative to the capture, first and last step | -299.4 ps and +301.9 ps |

The run takes about 90 s of CPU.

The captured code changes from 8 to 7 between the steps at -240 and -220 ps, and the step at -240 ps settles last because its register decides late. A therm edge that falls within a few picoseconds of the register's decision point makes the bit 3 register metastable. The lower bits can then still be settling at 0.5 ns, although the code they settle to is still 7 or 8. The 20 ps steps may or may not land in that window, so a wrong_codes count other than 0 can appear after small changes to the netlist or the simulator options. In operation therm is valid at least 1 ns before the capture whenever the slice overdrive is 5 mV or more, far from this window.
