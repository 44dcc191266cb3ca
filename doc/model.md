# Real-number model

model/nakedflash.sv is a real-number SystemVerilog model of the quantizer for Icarus Verilog 13 (`iverilog -g2012`). It has the macro's ports and register timing, and each slice is reduced to a threshold line and a decision delay taken from the transistors. The loop bench and the trim controller's bench run on it, and the model bench compares its trimmed thresholds with those of the transistors.

## Equations

At each rising edge of clk, slice n sees the overdrive

    od(n) = (vinp - vinn) - (vth0(n) + step(n) c(n)) + noise

where c(n) is the two's-complement trim code on trim[6n+5:6n] (bit 5 the sign). vth0(n) is the transistors' threshold at code 0, which already holds the half step, and step(n) is the mean step over the code range. therm[n] takes the sign of od(n) (high when od > 0) after the decision delay

    t(od) = t0 + tau ln(v1 / |od|)   for |od| < v1
    t(od) = t0                       for |od| >= v1

v1 is the largest overdrive that the delay fit used, so the delay is held at t0 above it instead of following the logarithm to zero. A decision that would come after the falling edge of clk (the start of the reset) is dropped, and therm[n] keeps its last value, as the SR latch does on transistors. An input very close to a threshold therefore leaves the old line in place.

The encoder follows rtl/encoder.sv. Each line is voted with its two neighbours (line 0 sees a high line below it and line 14 a low line above it), the voted word is encoded to Gray code, the Gray word is registered at the falling edge of clk (clk_reg), and binary is decoded after the register. The code pins change code_delay after that edge. A late line moves only one Gray bit, so a slice that has not decided by the capture leaves the code off by at most one.

vrefp and vrefn are ports only. The thresholds come from the parameter file, which holds the references that the benches apply (0.925 V and 0.575 V).

## Running the model

Compile the model with your testbench and name the parameter file at run time:

    iverilog -g2012 -o build/tb.vvp model/nakedflash.sv your_tb.sv
    vvp -n build/tb.vvp +nakedflash_params=model/params_tt.txt

| Plusarg | Meaning | Default |
|---|---|---|
| +nakedflash_params=PATH | Parameter file, read at time 0 | required |
| +nakedflash_noise_uv=SIGMA | Input-referred decision noise in uV rms, drawn with $dist_normal | 0 |
| +nakedflash_seed=N | Seed of the noise draws, so a run repeats | 1 |

The inputs are real ports. The model's time unit is 1 ns with 1 fs precision, whatever the testbench uses.

## Parameter file

One entry is given per line, and `#` starts a comment. Every entry must be present exactly once. A missing, repeated, unknown or unreadable entry stops the simulation with $fatal, as do a tau or v1 that is not positive and a negative code_delay.

| Entry | Unit | Meaning |
|---|---|---|
| vth0 N VALUE | V | Threshold of slice N (0 to 14) at code 0 |
| step N VALUE | V | Mean step of slice N over the code range |
| t0 VALUE | s | Decision delay at overdrive v1 and above |
| tau VALUE | s | Slope of the delay against ln(1 / \|od\|) |
| v1 VALUE | V | Largest overdrive of the delay fit |
| code_delay VALUE | s | Capturing edge of clk to valid code pins |

model/params_tt.txt holds all 15 slices at tt, 1.2 V and 27 C without mismatch, for the datasheet and the loop. It is written by

    make model-params        # runs python3 scripts/model_params.py

which runs the model bench's extraction on the 15-slice fixture once (about 530 CPU s) and records the git commit in the file's first lines. Outside sign-off the benches simulate the schematic slice of cells/slice.spice, not the extracted one, so the thresholds in this file lack the transient shift of the drawn slice (doc/failures/layout-clock-coupling.md). Do not edit the file by hand.

## How the parameters are taken

The model bench (benches/model.py, row model_agreement) runs one mismatch sample a run. It simulates slices 0, 7 and 14 on transistors with their SR latches, each with its own input through 3 kohm, and the other twelve slices are lumped as loads on the clock phases and the bias, as in the delay bench. Only these three slices are compared with the model.

1. DC thresholds at codes 0, -32 and +31 are swept in reset before the transient starts.
2. vth0 is the transient threshold at code 0, bisected to 0.2 mV from a bracket of 10 +- 16 mV about the DC threshold.
3. The thresholds at codes -32 and +31 are bisected to 0.8 mV from a bracket about their DC thresholds plus the transient shift found at code 0. step is their difference over 63.
4. The production search (search.trim_search, one decision a bit) runs on the transistors with each input held at its slice's ideal threshold.
5. The trimmed thresholds are bisected in transient to 0.2 mV about their DC thresholds plus the code-0 shift.
6. Every cycle of these bisections that flips a latch gives a delay, from clk at vdd/2 to therm at vdd/2. Flips at overdrives of 1 mV or more are fitted by least squares in ln |od|. Smaller overdrives are left out because the reset memory and the settling input blur them.
7. code_delay is the delay from the falling edge of clk to clk_reg in the same run, plus 0.469 ns from clk_reg to valid code pins, taken from `make encoder-capture` at tt (doc/encoder.md), because the rig holds no encoder.

The bench writes params.txt in its run folder. The twelve slices that it does not simulate get stand-in entries there (the ideal threshold plus half the mean step, and the mean step), which a comment in the file states. It then runs the same production search on the model in Icarus, one model instance per slice with its own input, and bisects the model's trimmed thresholds to 0.01 mV. Each model decision replays the run from its first cycle, so a late decision keeps the line of the cycle before, as on transistors.

| Figure | Meaning |
|---|---|
| worst_difference_mv | Largest \|model trimmed threshold - transistor trimmed threshold\| over slices 0, 7 and 14 (row model_agreement, at most 3 mV) |
| difference_NN_mv | The same difference for slice NN, signed |
| trimmed_NN_mv, model_trimmed_NN_mv | Trimmed threshold minus the ideal one, transistors and model |
| code_NN, model_code_NN | Trim code found on the transistors and on the model |
| line_error_NN_mv | Transistor trimmed threshold minus vth0 + step c at the transistors' code |
| vth0_NN_mv, step_NN_mv | Parameters of slice NN |
| t0_ns, tau_ns, v1_mv, code_delay_ns | Shared parameters |
| delay_points, decisions, unresolved | Latch flips timed, transient cycles, cycles without a decision |
| cpu_s | CPU time of the bench and its simulations |

## Results

The figures below come from `signoff sim signoff/nakedflash.toml model --corner tt -j 2 --out RUN`, which ran the bench on the extracted slice for the three mismatch samples of model_agreement. This was a `signoff sim` run, not a sign-off.

| Sample | worst_difference_mv | Transistors, trimmed - ideal (mV) | Model, trimmed - ideal (mV) | line_error (mV) | t0 (ns) | tau (ps) | v1 (mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | 5.30 | 2.08 to 3.79 | -1.52 to -0.22 | 8.2 to 12.8 | 0.947 | 72.3 | 15.8 | 207 |
| 2 | 5.24 | 1.26 to 5.11 | -1.68 to -0.03 | 8.1 to 16.5 | 0.922 | 82.1 | 15.3 | 218 |
| 3 | 7.54 | 1.78 to 5.49 | -2.05 to -0.83 | 5.1 to 10.2 | 0.968 | 69.8 | 10.7 | 220 |

model_agreement is therefore missed (5.2 to 7.5 mV against 3 mV). code_delay was 0.638 to 0.644 ns, the mean steps 1.88 to 2.13 mV, and no cycle was left undecided.

The model's trimmed thresholds lie within one step below the ideal threshold, as the search guarantees on a straight line. The transistors' trimmed thresholds lie 1.3 to 5.5 mV above it, and their transient threshold at the trimmed code sits 5.1 to 16.5 mV above the line through codes -32, 0 and +31. The drawn slice's transient threshold moves with the low trim bits (the single transient steps of the README, doc/failures/layout-clock-coupling.md), which a threshold linear in c cannot follow. On the transistors the search's last kept bit also disagrees by several millivolts with the threshold bisected afterwards at the same code. Its cause was not investigated here. The row stays open with the slice.

A run without mismatch (`signoff sim signoff/nakedflash.toml model --corner tt -j 1 --samples 0 --out RUN`) gave worst_difference_mv = 8.15 (slice 0 trimmed 6.40 mV above ideal on the transistors and 1.76 mV below it on the model) in 179 CPU s.

`python3 scripts/model_params.py` (the schematic slice in the 15-slice fixture, without mismatch) gave the following, in 527 CPU s and 21 transient cycles.

| Figure | Value |
|---|---|
| vth0 - ideal | -12.5 to +1.1 mV (slices 7 to 14 lie 5.0 to 12.5 mV low) |
| step | 1.965 to 2.162 mV |
| t0, tau, v1 | 0.686 ns, 77.6 ps, 14.9 mV (84 of 193 latch flips fitted) |
| code_delay | 0.640 ns |

## Tests

tests/test_model.py checks the delay fit on synthetic curves with a known answer, its refusal of short, garbled or rising data, the mean step, the parameter file's round trip and refusals, and the model in Icarus. The Icarus tests run tb/model_smoke_tb.sv on a synthetic parameter file (code centres, a threshold crossing each way, trim codes, the delay at 1 uV, a decision too late to happen after a low and after a high line, a bubble, and the code timing), run the production search on the model with a known answer, and check that a missing or bad parameter makes the model stop. Run them with

    python3 -m pytest -q tests/test_model.py
