# Open rows and the attempts to close them

Every row below misses its limit in the last CI run and stands in `signoff/pending` with its best figure. An attempt is a change to the design or to a bench that was made to close the row, with the run that measured it. A row stays open until it is met. Once three attempts and the analysis show it out of reach, it stays printed as unmet with its best figure.

## trimmed_error

Limit 10 mV. Best figure 16.8 mV, the worst of 5 samples (12.2, 12.5, 15.0, 16.8 and 10.5 mV) in the CI run of commit 97ef93f.

The drawn slice couples hdr 1.4 fF more to outb than to outa. The transient threshold then lies 5 to 29 mV above the DC one, and that shift moves with supply and temperature, so a code found at 27 C and 1.2 V no longer holds at the four corners of supply and temperature (`doc/failures/layout-clock-coupling.md`).

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Equalizer, bank-drain tie and half the header moved to the other side of their rows, so the devices stand mirrored | extraction of the changed layout, scratch runs of slice 7 at tt | hdr still coupled 4.80 fF to outb against 3.30 fF to outa, and rst grew to 2.57 against 0.18 fF. Not taken |
| 2 | Metal2 tracks of the phases ordered symmetrically between the outputs, the equalizer, tie and header half on each side of the latch pairs, output trunks placed first | `signoff run signoff/slice.toml` (PASS), slice 7 on the slice rig, then the CI run of commit c07def7, stopped after most benches had finished | every phase within 0.13 fF between outa and outb, slice 7 within 0.6 mV (tt) and 2.6 mV (ss_hot) of its DC threshold. trimmed_error rose to 26.0 mV (samples 26.0, 14.2, 13.9, 19.1, 15.5), reset_memory to 9.1 mV (tt) and 24.9 mV (ss_hot), codes at ss_cold fell to 15 of 16 and power rose to 3.30 mW, because the hdr kick had hidden the memory of the last decision (`doc/failures/layout-clock-coupling.md`). Not taken |

A balanced layout needs first a reset that clears the last decision by itself.

## trim_step_min, trim_step_max

Limits 1.5 and 3 mV. Best figures: single transient steps from -14.0 to 10.9 mV over the corners (trim_range, CI run of commit 97ef93f), while the DC steps are 0.3 to 2.0 mV.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Narrow, long steering switches (0.15/0.5 um), so the finger's resistance rather than its channel charge sets the step (`doc/failures/long-finger-step.md`) | one-slice bisection at tt | mean step 2.09 mV, where 20 um fingers with short switches gave 2.94 mV with 3.95 mV at the sign change |
| 2 | Fingers shortened to 6.5 um after the latch was made smaller | trim_range, CI run of commit 1036506 | mean step 1.80 to 1.85 mV, single steps scattered by about 1 mV by the 1.5 mV memory |
| 3 | Every group built from one 0.15/0.94 um finger, bits 0 to 4 as chains of 2 to 32 fingers in series, switches scaled with the groups | trim_range, CI run of commit 97ef93f | DC steps 0.3 to 2.0 mV, single transient steps -14.0 to 10.9 mV |

Bisections of slice 7 at single-bit codes show the cause (`doc/failures/lsb-chain-transient-weight.md`). Bits 1 to 5 keep their DC weights in a decision, but bit 0, a chain of 32 fingers, weighs 6.7 mV against its 2 mV in DC, so every code with bit 0 set decides about 5 mV high. Eight settling cycles after a code change moved no threshold by more than 0.75 mV, so the fingers do settle.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 4 | Bit-0 steering switches 2.5 to 8 um long instead of 1.04 um, patched into a copy of the extracted netlist | slice 7 at tt on the slice rig, codes -1 to 3 and 31 | bit 0 weighed 4.13 to 0.61 mV in a decision against 6.72 mV, but single steps still ranged from -1.3 to 6.8 mV, because every threshold carries the 1 to 2 mV reset memory. layout/slice.py fits at most 4 um. Not taken |

The steps need both a lower reset memory and lowest-bit groups whose dynamic current follows their DC conductance.

## model_agreement

Limit 3 mV. Best figure 5.2 mV, from 5.3, 5.2 and 7.5 mV in the 3 samples at tt (`signoff sim signoff/nakedflash.toml model --corner tt`, extracted slice, slices 0, 7 and 14). The model's trimmed thresholds lie within one step below ideal, as a threshold linear in the code must. The transistors' thresholds at their trimmed codes lie 5 to 16 mV off the line through their thresholds at codes -32, 0 and +31, for the cause of trim_step_min above. No attempt has been made on the model side, since a model that followed the excess weight of bit 0 would hide a fault of the slice.

## delay

Limit 1.5 ns at 5 mV overdrive. Best figure 1.83 ns at ss_hot and ss_cold (1.07 ns at tt, 0.71 ns at ff_cold), CI run of commit 97ef93f.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | SR latch with an nMOS follower on each output (`doc/failures/sr-latch-delay.md`) | benches/sr_latch.sp at ss, 0 C | set to q from 0.179 to 0.139 ns. Taken |
| 2 | Latch pMOS 10/0.2 um, which raises the metastable level and so the latch current | schematic slice at ss_hot | 1.23 ns. Taken |
| 3 | Latch nMOS 20/0.5 um instead of 10/0.5 um (`doc/failures/latch-nmos-area.md`) | schematic slice at ss_hot | 1.23 to 1.09 ns, but the search codes moved by about 20 mV while the bias still drifted. Not taken |

On the extracted slice the equalizer that clears the ss reset memory and the drawn wiring load the outputs. The clock driver's estimated wire loads moved the ss figures from 1.70 and 1.66 ns to 1.83 ns.

## reset_memory

Limit 2 mV. Best figure 4.3 mV at ss_cold and 4.1 mV at ss_hot (1.9 mV at tt, 0.5 mV at ff_cold), CI run of commit 97ef93f. The input settling behind the rig's 3 kohm accounts for at most 0.89 mV of it.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Bank-drain clamps and an equalizing pMOS in reset (`doc/failures/decision-memory.md`) | slice 7 bisections at tt after +-50 mV cycles | hysteresis from 31 mV to below 1 mV |
| 2 | Equalizer twice as wide (4/0.13 um nMOS, 8/0.13 um pMOS), commit 1d17d59 | memory, CI run of commit e9c3f5b | the ss corners no longer alternate by 45 mV; 3.5 mV at ss_hot and ss_cold |
| 3 | Equalizer four times as wide, patched into the extracted netlist (`doc/failures/reset-memory-ss-hot.md`) | slice 7 at ss_hot | alternation gone, but the 5 mV decision slowed from 1.51 to 1.70 ns. Not taken |

## power

Limit 3 mW at tt. Best figure 3.14 mW, codes at tt, CI run of commit 97ef93f (2.86 mW on the schematic before the equalizer was widened). No change has yet been made for power alone. The drawn wiring adds about 27 fF to each output and 73 fF to each bank drain, and the phase lines carry 780 um of Metal2.

## fixture_agreement

Limit 1 mV. Best figures 5.3 mV at tt, 12.9 mV at ss_hot, 6.5 mV at ss_cold and 3.5 mV at ff_cold, CI run of commit 97ef93f.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Clocked bias start and the clock-phase loads of the absent slices in every rig, commit ada4f47 | fixture_agreement, CI run of commit e274b0d | 6.45 mV at ss_hot, the other corners unfinished |
| 2 | Fixture and macro searches centred on the DC threshold, shared bias run, commit e9c3f5b | fixture_agreement, CI run of commit e9c3f5b | 4.3 mV at tt, 6.5 mV at ss_hot and ss_cold, 3.3 mV at ff_cold |

The thresholds move by 1 to 2.5 mV with the order of a search's decisions, which is the reset memory of the slice.

## code_timing

The timing plan gives the code pins 3.5 ns after the rising edge. They are valid 3.54 to 3.55 ns after it at ss_hot and ss_cold (codes, CI run of commit 97ef93f). No change has yet been made for it.

## ci_cpu

The whole `.ci/run` must stay within 120 CPU minutes. It took 460 CPU minutes in the CI run of commit 97ef93f and 313.4 in the CI run of commit de7f907, whose benches took 298.3 CPU minutes against 476.8 for the same benches in the CI run of commit 5dd387f.

One clock cycle of the fifteen extracted slices costs 20 to 30 CPU s. A run of one extracted slice at tt with the absent slices lumped took 89 accepted time points a cycle, 3.8 Newton iterations a point, and spent 92 % of its time loading the PSP devices (ngspice `rusage`, 10 cycles at +-4 mV about the threshold). About 20 of those points follow the rising edge and 35 the falling edge and the reset, so the step is set by the circuit and not by the step cap. The locked rows ask for about 900 such cycles of the fixture (20 offset samples, 5 after-trim samples at four points of supply and temperature, the code sequence at six corner runs, and the searches of the other benches).

A fixture deck costs about 45 CPU s before its first cycle: 20 s to expand the kit's device subcircuits and their parameters, 15 s for the operating point (gmin stepping, 252 iterations) and 9 s for the clocked-bias run that sets its starting level (offsets sample 1 of the CI run of commit 97ef93f, ngspice `rusage`). With 25 CPU s a cycle, a lower bound follows from the locked rows alone. The 20 offsets samples need one deck and at least 4 decisions each, so about 48 CPU minutes. The 5 after_trim samples need a search deck with 6 decisions and four decks of at least 4 decisions each, so about 65 CPU minutes. These two benches alone, with half the decisions they take now, use nearly all of the 120 minutes, before codes at four corners and codes_300 at two, fixture_agreement, trim_range, memory, delay and the model bench.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | DC thresholds inside the transient's session, brackets about the DC threshold plus its usual shift, one lumped load for the absent slices, trim_range's 64 words in one DC sweep, commit e9c3f5b | CI runs of commits e9c3f5b and 97ef93f | benches 499 CPU minutes, then 444 (whole run 460) |
| 2 | offsets and after_trim search each threshold from the latch's output imbalance 0.55 ns after the edge (secant steps inside a bracket held by the decisions) instead of bisecting it | slices 0, 7 and 14 on the slice rig at tt and ff_cold, then offsets and after_trim sample 1 on the header and extracted netlist of the CI run of commit 97ef93f | the slice rig took 6 decisions against 8 (tt) and 7 (ff_cold). In the fixture the slowest of the fifteen slices sets the count, and offsets took 7 decisions as the bisection had (251 CPU s alone), after_trim 10 and 11 at 1.08 V against 10 and 10. The thresholds moved by up to 1.9 mV with the changed order of decisions. At 0.3 ns the imbalance had disagreed in sign with the decision 2 mV from the threshold. Not taken |
