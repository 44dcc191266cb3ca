# nakedflash

nakedflash is a 4-bit differential flash quantizer hard macro for IHP SG13G2 at 1.2 V, converting at 200 MS/s. It is the multibit quantizer of a second-order continuous-time delta-sigma receive ADC for a wearable ultrasound patch. It has no resistor ladder and no switched capacitor. Each of its fifteen slices is a Lewis-Gray comparator whose threshold is set by banks of triode sg13_lv nMOS units. The slice resets with its outputs equalized while a regulated current flows through its banks, and one bias cell sets that current for all fifteen slices from the references. A 6-bit trim bank in the same banks moves every threshold in 64 steps, so that production trim can bring it within 10 mV of ideal.

This release has the equalized slice, its bias cell and a five-phase clock driver on transistors. The slice is drawn by a klayout.db script, CI checks the drawing against its schematic, and every bench of the macro simulates the extracted slice. A real-number SystemVerilog model, a trim controller with its OpenROAD flow, the tester's trim procedure in Python, a datasheet generator and a delta-sigma loop bench on the model complete the set. Several rows of the specification are still open (see [Results](#results) and `signoff/pending`).

## Block diagram

```
 vinp vinn  vrefp vrefn                 trim_NN_b (15 x 6, static)
   |    |     |     |                         |
   |    |     +--+--+                         v
   |    |     |  |  +------+ vbp  +----------------------------+ above +----------+
   |    |     |  +->| bias |----->| slice 0 ... slice 14       |------>| sr_latch |--+--> therm_00..14
   +----+-----+------------------>| triode banks, trim chains, |       |   x 15   |  |
                                  | latch, header, equalizer,  | below |          |  |
                                  | pull-ups, detectors        |------>|          |  |
                                  +----------------------------+       +----------+  v
                                     ^    ^    ^    ^    ^          +-----------------------+
                                    rst rstb  pub  hdr  hdrb        | encoder: bubble fix,  |
            +--------------+         |    |    |    |    |          | Gray register, binary |--> code_0..3
 clk ------>| clock_driver |---------+----+----+----+----+          +-----------------------+
            |              |------------------------- clk_reg ---------------^
            +--------------+
```

## Operation

Each slice has two banks of identical 0.3/2.5 um triode units, from vss to its bank drains da (side A) and db (side B). Side A of slice n has 14 input units on vinp, n reference units on vrefn and 14 - n on vrefp. Side B has 14 units on vinn and the opposite straps, which scripts/make_top.py types into the top level. A unit in triode has a conductance linear in its gate voltage, so the two banks conduct equally at

    vinp - vinn = Vth(n) = ((2n - 14) / 14) (vrefp - vrefn)

With vrefp = 0.925 V and vrefn = 0.575 V the thresholds run from -350 mV to +350 mV in 50 mV steps.

The clock driver makes five phases for the slices from clk (see `doc/clock_and_latch.md`). While clk is low the slice resets. The equalizer, an nMOS on rst and a pMOS on rstb, joins outa and outb. The latch pMOS pair sits on a header that is off in reset (hdrb high), so only the latch nMOS act, and their sources are the bank drains. In the later part of the low phase pub is low, and two pMOS current sources mirrored from vbp feed the reset current into outa and outb. It flows through the latch nMOS into the banks. The side whose bank conducts more draws more of it, and the difference flows through the equalizer. The threshold is the input at which that difference is zero. The bias cell sets this current from a replica of the bank, so the bank drop follows the units' overdrive rather than the supply. The latch mismatch's share of the threshold then moves less over supply and temperature than in a latch whose own stack sets the drop.

When clk rises, rst and hdrb fall in the same stage, so the equalizer's nMOS opens as the latch pMOS join through the header. One stage later rstb and pub rise, which opens the equalizer's pMOS and cuts the pull-ups. The difference current splits the outputs and the cross-coupled latch regenerates. The output on the side with the stronger bank falls and the other rises to vdd, and no static current flows until the pull-ups turn on again in the next reset.

hdr rises with rstb. It turns on the bank-drain tie, a small nMOS between da and db, so that both trim banks see the same drain whatever the decision. It also enables the output stage. Each output drives a detector, a NAND of that output and hdr skewed to trip about 0.15 V above the latch's metastable level, followed by an inverter. above follows outb and below follows outa, so above rises when vinp - vinn is above Vth(n). In reset hdr is low, which turns the detector feet off and restores the detector nodes, so above and below are both low and each slice's SR latch holds therm_NN for the whole cycle.

Each trim bit has two groups of fingers in every slice, one with its gates on vrefp and one on vrefn, and no finger gate is ever switched. Four drain switches send one group of the bit to side A and the other to side B, and the code bit decides which. Every group is built from one finger geometry (0.15/0.94 um). Bit 5 is a single finger and bits 4 down to 0 are chains of 2 to 32 fingers in series, so the bit weights are exact ratios of one device. The switch resistances are scaled with the groups for the same reason. For bits 0 to 4 a set bit sends the vrefn group to side A, and for bit 5 a set bit sends the vrefp group to side A. A code c from -32 to +31 then moves the threshold by step x (c + 1/2), and a positive code raises it. The trim pins are static and two's complement, with bit 5 the sign.

The encoder corrects single bubbles by a majority of three neighbours, encodes the corrected word to Gray code, registers the four Gray bits on the rising edge of clk_reg and converts them to binary at the pins. clk_reg is the inverse of clk, so the capture follows the falling edge of clk, 2.5 ns after the rising edge at 200 MS/s. A late thermometer edge near mid-scale therefore moves only one registered bit.

`doc/slice.md` describes the slice, its sizes, the bias cell and the layout in detail.

## Model, trim controller and datasheet

model/nakedflash.sv is a real-number model of the macro for Icarus Verilog. Slice n has the threshold vth0(n) + step(n) c, where c is its trim code, and decides after t0 + tau ln(v1 / |overdrive|). The encoder and its Gray register follow the transistors, so an input close to a threshold leaves the code off by at most one. The parameters come from a file, and `make model-params` writes model/params_tt.txt from the extracted slice at tt (`doc/model.md`). The model bench takes the same parameters from the transistors of each mismatch sample and compares the trimmed thresholds of the model and of the transistors.

rtl/trim_ctrl.sv runs the production search on clk (`doc/trim_ctrl.md`). The tester holds the input at the ideal threshold of slice n and starts the controller with n. The controller searches the offset-binary code from bit 5 down, waits 8 cycles after each code change, keeps a bit on 4 or more of 7 decisions of therm_n, drives the pins with bit 5 inverted and flags a slice whose offset is beyond the trim range. Its self-checking testbench runs it around the model with seeded decision noise, an Icarus reset test checks that no output is unknown after reset, and flow/run.py takes it through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5 % derate. ngspice's transient is noise-free, so the benches on transistors take one decision a bit, and the majority of 7 is exercised on the model with noise.

nakedflash/trim.py is the same search as the tester's sequence, slice by slice. scripts/datasheet.py writes doc/datasheet.md and its plots from a sign-off run folder. benches/loop.py wraps the model in a second-order continuous-time delta-sigma loop with excess-delay compensation and prints its SNDR in the 5 MHz band (`doc/loop.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Differential input, 0.75 V common mode, 0.8 Vpp differential full scale |
| vrefp, vrefn | analog in | References, 0.925 V and 0.575 V |
| clk | in | 200 MHz clock. The high phase evaluates and the low phase resets the slices |
| trim_NN_b | in | Static trim code of slice NN (00 to 14), bit b (0 to 5), two's complement |
| therm_NN | out | Decision of slice NN, high when vinp - vinn is above Vth(NN) |
| code_b | out | Binary code 0 to 15 (b = 0 to 3), captured on the falling edge of clk |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure is from the CI run: `.ci/run` on a clean clone of commit de7f907, which ended in SIGNOFF OPEN with every miss listed in `signoff/pending`. The transistor rows simulate the extracted slice, and the model, controller and loop rows run on the model and the logic. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C).

| Row | Limit | Result | Status |
|---|---|---|---|
| codes_tt, codes: correct code centres at 200 MS/s after trim | 16 | 16 at every corner | met |
| power at 200 MS/s, tt | at most 3 mW | 3.14 mW | open |
| offset_sigma_00 to _14, 20 samples, tt | at most 12 mV | at most 10.8 mV | met |
| trim_range_up, trim_range_down | at least 45 mV | 61.2 to 72.0 mV up, 57.0 to 62.4 mV down | met |
| trim_step_min, trim_step_max | 1.5 to 3 mV | single transient steps -14.0 to 10.9 mV (DC steps 0.3 to 2.0 mV) | open |
| trimmed_error, 5 samples | at most 10 mV | 10.5 to 16.8 mV | open |
| delay, 5 mV beyond the trimmed threshold | at most 1.5 ns | 1.07 ns (tt), 1.83 ns (ss_hot), 1.83 ns (ss_cold), 0.71 ns (ff_cold) | open |
| reset_memory | at most 2 mV | 1.9 mV (tt), 4.1 mV (ss_hot), 4.3 mV (ss_cold), 0.5 mV (ff_cold) | open |
| codes_300 (stretch), ss_hot and ss_cold | 16 | 2 and 2 | printed |
| trim_pins, trim_pins_checked (own rows) | no wrong move, 90 pins | none of 90, DC bit steps 1.88 to 2.08 mV | met |
| fixture_agreement (own row) | at most 1 mV | 5.3 mV (tt), 12.9 mV (ss_hot), 6.5 mV (ss_cold), 3.5 mV (ff_cold) | open |
| bias_startup, bias_operating_points, bias_held_starts (own rows) | | start-up 198 to 335 ns, one operating point, held starts within 0.0002 % | met |
| model_agreement, 3 samples, tt, slices 0, 7 and 14 | at most 3 mV | 5.30, 5.24 and 7.54 mV | open |
| ctrl_bench_failures, ctrl_bench_trials | none of at least 100 | none of 204 | met |
| ctrl_reset_unknown | none | none | met |
| ctrl_route_violations, ctrl_setup_slack, ctrl_hold_slack (slow and fast corners, 5 % derate) | none, at least 0 ns | none, 0.462 ns (slow), 0.112 ns (fast) | met |
| loop_sndr (stretch), model with model/params_tt.txt | at least 65 dB | 80.3 dB | printed |

The slice converts at every corner, its untrimmed spread meets the limit, and its trim range covers the spread. In a decision the 32-finger chain of trim bit 0 weighs 6.7 mV against its 2 mV in DC (doc/failures/lsb-chain-transient-weight.md), so single trim steps alternate and the model, whose threshold is linear in the code, misses the transistors' trimmed thresholds by 5 to 8 mV. The drawn slice couples the header phase hdr to one output 1.4 fF more than to the other, which puts the transient threshold 5 to 29 mV above the DC one and makes that shift drift with supply and temperature (doc/failures/layout-clock-coupling.md), so the trimmed thresholds miss the 10 mV limit. At the ss corners the reset only just clears the last decision, and the equalizer that does so slows the decision past 1.5 ns (doc/failures/reset-memory-ss-hot.md). A layout with the clock phases balanced about the outputs was tried and not taken: without the hdr kick the slice kept a 9 to 25 mV memory of its last decision (doc/failures/layout-clock-coupling.md). `doc/open_rows.md` lists every open row with its attempts. These items stay in `signoff/pending` with their figures.

A decision that resolves late stopped ngspice with "timestep too small" at clk_b, the first inverter on clk, in five runs of the CI run of commit e9c3f5b. The clock driver has since gained estimated wire loads on its inner nodes, and the CI run of commit 97ef93f met no such stop (doc/failures/late-decision-newton-stop.md). The same loads moved delay at the ss corners from 1.70 to 1.83 ns.

### CPU time

Each bench prints its CPU time as cpu_s, and `python3 scripts/cpu_table.py build/signoff/nakedflash` tabulates a run. `.ci/run` ends by printing its own CPU time. The benches of the CI run took the times below (`python3 scripts/cpu_table.py` on its run folder).

| Bench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| after_trim | 5 | 818 to 880 | 71.2 |
| offsets | 20 | 149 to 215 | 56.8 |
| fixture_agreement | 4 | 644 to 745 | 46.1 |
| codes | 4 | 632 to 684 | 43.8 |
| trim_range | 4 | 267 to 492 | 23.1 |
| codes_300 | 2 | 584 to 613 | 20.0 |
| memory | 4 | 268 to 335 | 19.7 |
| model | 3 | 125 to 133 | 6.5 |
| delay | 4 | 80 to 91 | 5.6 |
| ctrl_flow | 1 | 182 | 3.0 |
| trim_pins | 1 | 137 | 2.3 |
| bias | 4 | 2 to 3 | 0.2 |
| ctrl_bench | 1 | 2 | 0.0 |
| loop | 1 | 2 | 0.0 |
| ctrl_reset | 1 | 0 | 0.0 |
| all benches | 59 | | 298.3 |

The whole CI run of commit de7f907 took 313.4 CPU minutes (311.8 user and 1.6 system, as `.ci/run` prints them for its children) in 54 minutes on 8 cores. The same benches took 476.8 CPU minutes, 60 % more, in the CI run of commit 5dd387f, whose benches differed only in how the model and loop benches call Icarus. The cause of that difference was not measured.

The whole `.ci/run` is therefore about 2.6 times the 120 CPU minutes it is meant to stay within. One clock cycle of the fifteen extracted slices costs 20 to 30 CPU s, almost all of it in the 4,900 PSP devices (about 40 ms a Newton iteration), and reading a deck and finding its operating point costs about 40 s. The benches take each DC threshold in the session of the transient that follows, start each bisection from a bracket about the DC threshold plus its usual transient shift, and model the absent slices of a partial rig as one scaled load, which cut the threshold benches by 20 to 40 %. The count of decisions that the locked rows ask for (20 offset samples, 5 after-trim samples, and the code sequence at six corner runs) keeps the total above the budget, and `signoff/pending` lists it as ci_cpu.

## Setting up and running

You need the tools of this machine kind: ngspice 45, Icarus Verilog 13, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. While rows stay open it ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its reason.

Two commands do all the set-up on a fresh machine:

    make run     # simulates the macro at tt on a default input sequence, prints the code at every code centre and the power
    make test    # installs the Python test packages if needed and runs the tests that CI runs

`make signoff` runs the whole sign-off on all cores (about 75 minutes on 8 cores), and `make pending` prints the open items. CI runs `.ci/run`, which installs what it uses, rebuilds the generated netlists, runs `signoff run` on signoff/slice.toml and signoff/nakedflash.toml, prints `signoff/pending` and runs `make test`.

Two targets write generated files that are committed beside their generators. `make model-params` writes the model's parameter file from the extracted slice at tt (about 10 CPU minutes), and `python3 scripts/datasheet.py build/signoff/nakedflash --commit HASH` writes doc/datasheet.md and its plots from the run folder that `make signoff` leaves, for the commit that made it.

A bench can be run on its own, outside sign-off, at any corner:

    NAKEDFLASH_PROCESS=ss NAKEDFLASH_VDD=1.08 NAKEDFLASH_TEMP=0 python3 benches/delay.py
    NAKEDFLASH_SEED=3 python3 benches/offsets.py

Inside sign-off the same programs read the corner, seed, model header and cell netlist that `signoff` hands them.

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, the top level, and the encoder netlist generated from rtl/ |
| rtl/, tb/ | Encoder netlist of kit cells and its exhaustive proof, the trim controller, its testbench and reset test |
| model/ | Real-number model and its parameter file at tt |
| flow/ | OpenROAD flow script of the trim controller |
| benches/ | Python benches, the threshold fixture, review runs and plain decks |
| nakedflash/ | ngspice runner, bench rigs, searches, measurements, the model's parameter file and the tester's trim sequence |
| layout/ | The slice layout script, its own rule checks and the layout picture |
| scripts/ | Generators of the top level, the fixture and the encoder netlist, the model parameters, the datasheet, the crossings run and the CPU table |
| signoff/ | Locked limits, the sign-off configuration and the open items |
| tests/ | pytest tests, test cases and the planted faults |
| doc/ | Datasheet, slice, clock, encoder, model, controller and loop notes, the design review table, the crossings table, the open rows with their attempts, and design failure notes |
