Design review table
===================

Each row is a fault found in the plan by reviewers who read the requirements and the plan. Rows 1 to 24 come from reviews that simulated nothing. Rows 25 to 29 come from the review of the equalized slice, whose estimates were checked in part against runs of trial netlists outside the project. The failing case is the one the review worked through. Severity is the review's. The last column names the test or run that covers the case, with its first result where that run exists. Unless a row says otherwise, a result comes from the schematic at tt (1.2 V, 27 C) without mismatch, in the run named in brackets. The commands of the runs, and the slice each run simulated, are listed at the end.

The present slice uses the equalized reset of the reference paper. While clk is low an equalizer holds outa and outb together, and two pMOS pull-ups mirrored from the bias cell drive a reset current through the latch nMOS into the triode banks, so the threshold is the input at which both sides carry the same current. The bias cell sets that current from the references through a replica of eight bank units, to hold the bank drop Vd over supply and temperature. The latch pMOS sit on a clocked header that joins after the release, and a switch ties da to db from the detector phase until the next reset. Each trim group is built from one 0.15/0.94 um finger, 32 in series for bit 0 down to one for bit 5, and its gate is a reference line. Rows 1 to 24 keep the first cut's results where no run of the equalized slice replaces them, and the command list says which slice and commit each run simulated. Rows 2, 9, 11, 14, 16, 20 and 21 are updated for the equalized slice, and ``doc/failures/`` gives the cause of each change of the slice.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, first result
   * - 1
     - Bank channels re-formed at every edge drew up to 0.66 pC from each input, so a shared 200 ohm input dipped by tens of mV and scaled the outer thresholds.
     - blocker
     - Bank sources stay at vss and channels stay formed. Threshold and search benches use the 15-slice fixture with 3 kohm per input.
     - Slices 0, 7 and 14 on the macro against the fixture differ by +2.64 mV (slice 0), +0.00 mV (slice 7) and -1.07 mV (slice 14), so slices 0 and 14 miss the 1 mV agreement. At the decision instant of slice 0's last step, vinp was 0.5854 V and vinn 0.9347 V, and vrefp - vrefn was 349.8 mV [review macro].
   * - 2
     - Holding the references within 1 mV needed nanofarads of decoupling.
     - major
     - Disturbance is common mode in the triode banks, and both references carry equal loads. No decap unless codes shows more than 1 mV on vrefp - vrefn.
     - On the whole macro at the code centres, vrefp - vrefn was off its source value by at most 1.09 mV at the equalizer's release at tt and 2.51 mV at ss_cold. While the slices regenerated it moved by up to 14.7 mV at tt and 12.2 mV at ss_cold, until the last slice had decided 0.62 ns (tt) and 0.92 ns (ss_cold) after the clock edge [review reference]. Both exceed the 1 mV at which a decap is added. The codes runs of the corner crossings, on the extracted slice, gave 7.9 to 12.0 mV over the evaluate phase [crossings]. The first cut gave 1.20 mV at tt [codes, tt].
   * - 3
     - A search on the macro ran slice by slice and would not finish in CI.
     - blocker
     - Searches run on the fixture, all slices side by side, one decision a step inside one paused transient.
     - Every bench prints cpu_s. The whole sign-off took 44 minutes on 8 cores, 34 of them for the specification rows [signoff run].
   * - 4
     - A two's-complement search tried code -32 first and left a -10 mV offset 11 mV off.
     - major
     - Offset-binary search with bit 5 inverted at the pins (nakedflash/search.py).
     - tests/test_search.py: 18 offset and step cases, hand-worked codes, and the old search shown to end 11.05 mV off. Passes.
   * - 5
     - The search leaves up to a full step, where the budget had half.
     - minor
     - Budget carries a full step.
     - after_trim error at 27 C is bounded by the step. Synthetic cases in tests/test_search.py pass.
   * - 6
     - An offset beyond the trim range ends at an end code and looks trimmed.
     - major
     - The search flags a final code of -32 or +31 whose last decision points outward.
     - tests/test_search.py: -80 and +70 mV at 1.5 mV steps are flagged. after_trim and codes print the flag count.
   * - 7
     - Finger gates on vrefn float at the slow corners, so the effective step fell to about 1 mV.
     - major
     - Changed design: finger gates sit on the reference lines, so no gate floats, and drain switches steer each finger copy. See doc/failures/floating-finger-gates.md.
     - trim_range prints the steps at codes -32, -1, 0 and +31: 1.62 mV at -32, 3.90 mV at -1, 2.33 mV at 0 and 2.80 mV at +31, with a mean step of 1.85 mV. No finger gate is driven, so none is probed [trim_range, tt].
   * - 8
     - Re-forming channels and a wide foot cost about 2.7 mW.
     - major
     - No foot and no per-cycle channel. The charge is the recharged outputs with the latch gates on them.
     - power row 1.55 mW at tt, of which the clock driver takes about 0.4 mW (benches/clock_driver.sp with the full slice load) [codes, tt]. The one-slice transient with the supply current split by branch was not run.
   * - 9
     - The latch offset was referred with the triode formula while the banks were saturated.
     - major
     - Banks stay in triode while the latch decides. In the equalized slice the threshold is the balance of the reset currents, and the latch nMOS run with the bank drop of row 14 below them.
     - Slice 7 over 20 mismatch samples with mismatch on one device group at a time: sigma of 8.2 mV for the latch (nMOS, pMOS and header), 3.8 mV for the bank units, 2.9 mV for the pull-ups and 2.1 mV for the trim fingers and steering switches, 9.7 mV in root sum of squares against the plan's 9 mV (banks 3, latch 8). Each threshold is resolved only to about 2 mV, see the group split table [slice group_split]. The first cut gave -110.5 mV on the latch nMOS alone in one sample [review groups].
   * - 10
     - The codes rows pass whatever the trim does.
     - major
     - No change: the codes rows judge conversion after the search. Trim accuracy is judged by trimmed_error and by the search tests.
     - codes prints the codes it found: codes from -2 to 0 at tt, -2 to -1 at ss_hot and ss_cold, and -3 to +1 at ff_cold [codes, tt].
   * - 11
     - A register clock in phase with clk captured the previous decision.
     - minor
     - clk_reg is the inverse of clk, so the capture comes 2.5 ns after the rising edge.
     - The code pins of the whole macro last crossed mid-supply 3.13 ns after the clock edge at tt and 3.51 ns at ss_cold, and were within 10 % of a rail after 3.18 ns and 3.60 ns, so ss_cold misses the 3.5 ns of the timing plan. Every cycle gave the right code [review settling]. The codes runs of the crossings, on the extracted slice, gave 2.95 to 3.36 ns with 16 of 16 centres right [crossings].
   * - 12
     - The model added the half step twice.
     - minor
     - Model threshold is the measured code-0 threshold plus step x c.
     - Not built yet: the model is listed in signoff/pending.
   * - 13
     - In the header slice the latch pMOS decided before the banks sensed anything.
     - blocker
     - Outputs precharged high, so the latch nMOS conduct and the banks sense from the first instant.
     - At threshold + 5 mV, v(outa) - v(outb) when the bank drop first reaches 1 mV: 0 mV, so the pMOS had not split the outputs when the banks started to sense. The bank drop first reached 1 mV 48 ps after the clock pin's edge and peaked at 109 mV [review early].
   * - 14
     - The bank drop follows supply and temperature, so the trimmed latch offset drifts.
     - blocker
     - Budget favours the banks. The bank drop window must be stated and kept below the overdrive of a vrefn unit. The equalized slice regulates the reset current from the references (row 25).
     - In reset the bank drop of slice 7 was 233 mV at 1.2 V and 27 C, and 178 to 270 mV at the other four after-trim points [slice points]. It still moves by -24 to +16 %, and the latch referral with it (row 26). after_trim with mismatch was not run for this table.
   * - 15
     - The offset split of the header plan did not fit the power limit.
     - major
     - Split favours the banks, power counts the latch gates.
     - Still open: the latch takes the larger share in this cut. See the offsets and power rows.
   * - 16
     - The SR latch loaded the outputs by its stored state, a memory of up to 20 mV.
     - major
     - Two identical inverters between the outputs and the SR latch. Bank-drain clamps and an output equalizer were added after runs showed a 31 mV memory (doc/failures/decision-memory.md).
     - First cut: slice 7 gave +2.96 mV after a +50 mV cycle and +1.44 mV after a -50 mV cycle, a memory of 1.52 mV [review hysteresis]. In the equalized slice the detectors are restored in reset, so their load on the outputs does not depend on the stored state, and the memory bench covers the case (rows 27 and 29). On the slice before the equalizer was widened, the delay bench failed at two crossings because slices repeated the previous decision 5 mV past their thresholds. On the present slice it decided at all seven [crossings].
   * - 17
     - Plain inverter chains overlap the phases.
     - minor
     - Non-overlap stage in the clock driver.
     - benches/clock_driver.sp with 15 slices' switch gates: with the full slice load, non-overlap of 74 ps (rise) and 85 ps (fall) at tt and 45 ps and 52 ps at ff_cold, clkr and clke edges of 75 ps and 70 ps at tt, and 0.63 pC and 0.56 pC drawn per cycle by the clkr and clke stages at tt (see doc/clock_and_latch.md).
   * - 18
     - A 4 mV latch share costs 1.1 to 6.8 mW of gate charge.
     - major
     - Unit length, bank drop window and latch size are to be chosen together.
     - Still open. The latch nMOS area is 3.6 um2 each, and the latch dominates the offset (row 9)
   * - 19
     - Evaluate switches at the latch sources pulled the outputs down at the edge.
     - major
     - Evaluate switches sit between each output and its latch nMOS drain, so no channel collapses.
     - Zero-input transient, lowest output and latch node voltages in the first 100 ps after clke: outa and outb fell to 0.4791 V, xa and xb to 0.0570 V, da and db to 0.0274 V, equal on both sides within 0.02 mV [review early]. The latch pMOS currents were not saved.
   * - 20
     - The latch can have a dead band at ss, 0 C, 1.08 V.
     - major
     - Sizing rule on Vtn + abs(Vtp) + Vd + the switch drop.
     - First cut: 1.40 ns at ss_cold against 1.53 ns at ss_hot [delay, ss_cold]. Equalized slice, extracted: 0.71 to 1.32 ns at all seven corner crossings, the longest at sf, 1.08 V, 0 C [crossings]. On the slice before the equalizer was widened, the bench had stopped at ss, 1.32 V, 0 C and at fs, 1.08 V, 0 C because slices decided the wrong way at 5 mV overdrive right after a cycle 50 mV on the other side. The corners were not run for this table.
   * - 21
     - Finger gates on vrefn float at the slow corners and follow da.
     - major
     - Changed design: no finger gate is driven, every finger gate is a reference line.
     - Not applicable to the equalized slice, whose finger gates are vrefp and vrefn themselves. These lines move during regeneration (row 2). trim_range at every corner covers the step.
   * - 22
     - The fixture misses the differential kick of slices that decide early.
     - major
     - Slices 0, 7 and 14 must agree between fixture and macro within 1 mV at every corner.
     - Same run as row 1: +2.64, +0.00 and -1.07 mV for slices 0, 7 and 14, against a 1 mV limit. Still open, listed in signoff/pending [review macro]. Other corners are not run yet.
   * - 23
     - A late decision near mid-scale can make the registered code wrong by up to 8 LSB.
     - major
     - The encoder registers Gray code and converts to binary after the registers, so one late line moves one registered bit.
     - Exhaustive Icarus proof over 32,768 words (make encoder-proof) passes. benches/encoder_capture.sp sweeps therm_07 around the capture edge: wrong_codes = 0 (see doc/encoder.md).
   * - 24
     - No run checks that the 90 trim pins reach the right slices and bits.
     - major
     - tests/test_top.py checks that every slice instance of the top level gets its own six trim pins in order. The operating-point run that toggles each pin alone on the whole macro was not built.
     - tests/test_top.py passes. The toggle run is listed in signoff/pending.
   * - 25
     - The bank drop follows the supply. Where a vrefn unit nears saturation its conductance is no longer linear in its gate, so a slice whose sides carry different gate sets (slice 3) moves without mismatch, while slices 0, 7 and 14 show nothing.
     - blocker
     - Reset current regulated from the references by the bias cell's replica bank and mirrored into each slice's pull-ups. The after-trim budget carries 2 mV of systematic drift.
     - From its threshold of -195.6 mV at 1.2 V and 27 C, slice 3 moved by -0.64 mV (1.08 V, 0 C), -1.88 mV (1.08 V, 70 C), +0.06 mV (1.32 V, 0 C) and -2.17 mV (1.32 V, 70 C), so it exceeds the 2 mV share at 1.32 V and 70 C. Slice 7 did not move. The bank drop of slice 7 ran from 178 to 270 mV against 233 mV at 1.2 V and 27 C, outside the bias cell's 10 % [slice points]. The run does not print the vrefn units' saturation voltage. after_trim covers every slice with mismatch.
   * - 26
     - The latch share of the offset is referred by a factor that follows the bank drop, so a share trimmed at 1.2 V and 27 C drifts beyond its 3 mV budget.
     - blocker
     - Regulated reset current through current-source pull-ups, and latch pMOS on a header that joins after the release.
     - 10 mV in series with one latch gate of slice 7 moved the threshold by -2.49 mV/mV (nMOS) and -2.00 (pMOS) at 1.2 V and 27 C. Over the other four points the nMOS factor changed by -21 to +40 % and the pMOS factor by -31 to +50 % [slice latch_shift]. Scaled by these factors, a 2.5 sigma latch share of 20 mV (row 9) drifts by an estimated 5 to 10 mV at its worst point, depending on how it divides between nMOS and pMOS, so the case stands.
   * - 27
     - A long trim finger's channel charge cannot settle in the reset, so the next threshold moves with the sign of the last decision.
     - blocker
     - Every trim group is a series chain of one 0.15/0.94 um finger, 32 long for bit 0 and one for bit 5. Units of 0.3/2.5 um (W/L 0.12) keep the bit-0 chain at 30 um.
     - benches/memory.py (reset_memory row): slices 0, 7 and 14 with the whole trim bank at codes -32, 0 and +31, thresholds after a cycle 40 mV above and after one 40 mV below. The largest difference was 1.1 mV at tt, 3.5 mV at ss_hot and ss_cold and 0.5 mV at ff_cold, so the ss corners miss the 2 mV row [CI]. The trim_range bench found the transient-minus-DC shift of slice 7 changing by 4 to 9 mV from one code to the next, so single transient steps ran from -9.1 to 7.4 mV while the DC steps stayed within 0.3 to 2.0 mV [CI]. The case stands for the long chains of the low bits.
   * - 28
     - The power budget left out the regeneration charge of the outputs and bank drains.
     - major
     - The budget counts the regeneration charge and the static reset current, which flows only in the reset phase.
     - Slice 7 with its SR latch at 200 MS/s, decisions alternating 20 mV each side: the slice's own branches drew 7.3 uW (pull-ups), 39.6 uW (latch header) and 4.4 uW (output stage) in the evaluate phase, and 110.4, -3.1 and 1.9 uW in the reset phase, 160 uW in all. Fifteen slices then take 2.4 mW against the plan's 2.1 mW [slice supply]. The codes runs of the crossings, on the extracted slice, drew 2.3 to 2.7 mW at 1.08 V and 3.5 to 5.0 mW at 1.32 V, where no power row applies [crossings]. The power row at tt was not run for this table.
   * - 29
     - A memory bench with large aggressors measures the input's settling behind the fixture's 3 kohm rather than the slice's memory.
     - major
     - Aggressors 40 mV beyond the threshold, with vinp - vinn printed at each decision.
     - benches/memory.py, as row 27, which prints vinp - vinn at each decision. The input's own share of the difference, read where the equalizer lets go, was 0.34 mV at tt, 0.80 mV at ss_hot, 2.48 mV at ss_cold and 0.10 mV at ff_cold [CI], so at ss_cold most of the 3.5 mV is the input settling behind the fixture's 3 kohm rather than the slice's memory. The case stands.

Figures of the equalized slice
------------------------------

The tables below hold the figures of the review runs of the equalized slice. They were made on commit 9ab2d6a, before commit 1d17d59 doubled the equalizer and before the slice rig gave the clock driver the phase loads of the absent slices, so they are to be repeated on the present slice. The slice runs (``benches/slice_review.py``) simulate slice 7, and slice 3 where named, with its SR latch, the clock driver, the bias cell and the pull-ups of the other fourteen slices parked at their reset level.

Supply and temperature points, without mismatch [slice points, slice latch_shift]. A move is taken from the threshold at 1.2 V and 27 C. The bank drop is v(da) in reset, 0.1 ns before the last clock edge, and a referral is the threshold move per mV of a shift in series with one latch gate.

==============  ==================  ====================  ====================  ==============  ==============
Point           Slice 3 move (mV)   Bank drop, slice 3    Bank drop, slice 7    Latch nMOS      Latch pMOS
                                    (mV)                  (mV)                  referral        referral
==============  ==================  ====================  ====================  ==============  ==============
1.2 V, 27 C     0 (at -195.6 mV)    234                   233                   -2.49           -2.00
1.08 V, 0 C     -0.64               178                   178                   -3.38           -1.38
1.08 V, 70 C    -1.88               206                   205                   -3.47           -2.47
1.32 V, 0 C     +0.06               259                   257                   -1.97           -1.97
1.32 V, 70 C    -2.17               271                   270                   -2.35           -3.01
==============  ==================  ====================  ====================  ==============  ==============

Slice 7 never moved from +0.03 mV at any point, because both of its sides carry the same gate set.

Offset split of slice 7 by device group, tt, mismatch samples 1 to 20 [slice group_split]. Every device outside the group runs without mismatch. Each threshold is bracketed in transient from the ideal threshold to 0.1 mV, with the input settling 3.5 ns before each decision. No sample failed and none reached the 100 mV limit.

==========  ===============================================================  =========  ==========
Group       Devices                                                          Mean (mV)  Sigma (mV)
==========  ===============================================================  =========  ==========
latch       latch nMOS (xna, xnb), latch pMOS (xpa, xpb) and their header    -0.35      8.19
banks       input and reference units                                        -0.94      3.83
pull_ups    current sources and switches of both pull-ups                    -0.45      2.85
trim        trim fingers and steering switches                               -0.10      2.08
==========  ===============================================================  =========  ==========

The thresholds land on a few recurring values (10 of the 80 at +1.65 mV, 9 at -2.15 mV and 9 at +0.05 mV), so a single transient threshold of this slice is resolved only to about 2 mV, and the sigma of the smaller groups is coarse. The equalizer, the output stage, the tie switch and the trim inverters are in no group.

Supply power of slice 7 at 200 MS/s over 15 cycles, decisions alternating 20 mV each side [slice supply]. Each figure is the mean current of the phase times vdd, halved, so that the two phases add up to the power of the cycle. The whole rig also holds the SR latch, the clock driver and the bias cell, and the last two serve fifteen slices in the macro.

================================================  =============  ==========
Branch                                            Evaluate (uW)  Reset (uW)
================================================  =============  ==========
pull-ups (xpua, xpub)                             7.3            110.4
latch header (xh)                                 39.6           -3.1
output stage pMOS (detectors and inverters)       4.4            1.9
whole rig, less the parked pull-ups               200.2          268.6
================================================  =============  ==========

Whole macro at trim code 0 over the code-centre sequence of ``benches/review.py`` (24 cycles, the first two not judged) [review reference, review settling]. The release is the falling edge of the equalizer phase.

=======================================================================  ==========  ==========
Figure                                                                   tt          ss_cold
=======================================================================  ==========  ==========
vrefp - vrefn at the release, largest offset from its source (mV)        +1.09       +2.51
vrefp - vrefn until the last slice decided, largest offset (mV)          +14.7       -12.2
last slice decided, after the clock edge (ns)                            0.62        0.92
code pins last crossed mid-supply, after the clock edge (ns)             3.13        3.51
code pins within 10 % of a rail, after the clock edge (ns)               3.18        3.60
wrong codes, reference run and settling run                              0 and 0     0 and 0
=======================================================================  ==========  ==========

The corner crossings are reported in ``doc/crossings.md``.

Commands
--------

The first cut's runs simulated its precharged slice. The runs of the equalized slice were made on commit 9ab2d6a and used the schematic, except the crossings, which ran on commit 88b1197 with the extracted slice that ``signoff sim`` wrote for the bias bench. For ss_cold, set ``NAKEDFLASH_PROCESS=ss NAKEDFLASH_VDD=1.08 NAKEDFLASH_TEMP=0`` before the command.

==================  =====================  ===========================================================================
Run                 Slice                  Command
==================  =====================  ===========================================================================
review macro        first cut              ``python3 benches/review.py macro``
review early        first cut              ``python3 benches/review.py early``
review hysteresis   first cut              ``python3 benches/review.py hysteresis``
review groups       first cut              ``NAKEDFLASH_SEED=1 python3 benches/review.py groups``
codes, tt           first cut              ``signoff run signoff/nakedflash.toml`` (bench codes at tt)
trim_range, tt      first cut              ``signoff run signoff/nakedflash.toml`` (bench trim_range at tt)
after_trim          first cut              ``signoff run signoff/nakedflash.toml`` (bench after_trim, 5 samples)
delay, ss_cold      first cut              ``signoff run signoff/nakedflash.toml`` (bench delay at ss_cold)
signoff run         first cut              ``signoff run -j 8 signoff/nakedflash.toml``
review reference    equalized              ``python3 benches/review.py reference``, at tt and ss_cold
review settling     equalized              ``python3 benches/review.py settling``, at tt and ss_cold
slice points        equalized              ``python3 benches/slice_review.py points``
slice latch_shift   equalized              ``python3 benches/slice_review.py latch_shift``
slice supply        equalized              ``python3 benches/slice_review.py supply``
slice group_split   equalized              ``python3 benches/slice_review.py group_split --samples 20 -j 2``
crossings           equalized, extracted   ``signoff sim signoff/nakedflash.toml bias --corner tt -j 1``, then ``python3 scripts/crossings.py -j 2``
CI                  equalized, extracted   ``.ci/run`` on a clean clone of commit e9c3f5b
==================  =====================  ===========================================================================

For the equalized slice, the offsets, after_trim, trim_range and power rows, the delay bench at the sign-off corners and the memory bench were not run for this table.
