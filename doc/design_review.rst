Design review table
===================

Each row is a fault found in the plan by reviewers who read the requirements and the plan and simulated nothing. The failing case is the one the review worked through. Severity is the review's. The last column names the test or run that covers the case, with its first result where that run exists. Unless a row says otherwise, a result comes from the schematic at tt (1.2 V, 27 C) without mismatch, in the run named in brackets. The commands of the runs are listed at the end.

The slice changed twice during this first cut, after runs that the plan's review did not foresee: the trim fingers now have their gates on the reference lines and are steered by drain switches, and the slice has bank-drain clamps and an output equalizer. The notes in ``doc/failures/`` give the cause of each change. The changes bear on rows 7, 16 and 21.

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
     - codes prints ref_disturbance_mv: 1.20 mV at tt, 1.12 mV at ss_hot, 0.96 mV at ss_cold and 0.77 mV at ff_cold, so a decap is due; listed in signoff/pending [codes, tt].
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
     - Banks stay in triode while the latch decides.
     - One mismatch sample at tt with mismatch on one group of devices at a time, slice 7: -110.5 mV with mismatch on the latch nMOS alone against +1.2 mV on the bank units alone (review groups, sample 1). The full breakdown is in doc/failures/latch-offset-referral.md. The 20-sample runs on the latch alone and the banks alone were not run.
   * - 10
     - The codes rows pass whatever the trim does.
     - major
     - No change: the codes rows judge conversion after the search. Trim accuracy is judged by trimmed_error and by the search tests.
     - codes prints the codes it found: codes from -2 to 0 at tt, -2 to -1 at ss_hot and ss_cold, and -3 to +1 at ff_cold [codes, tt].
   * - 11
     - A register clock in phase with clk captured the previous decision.
     - minor
     - clk_reg is the inverse of clk, so the capture comes 2.5 ns after the rising edge.
     - codes reads the pins 1.5 ns after the capture and prints code_valid_ns, the last pin edge after the rising clock edge: 16 of 16 centres right at every corner; the pins settle 3.08 ns after the clock edge at tt and 3.42 ns at ss_cold, so the plan's 3.0 ns is missed and listed in signoff/pending [codes, tt].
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
     - Budget favours the banks. The bank drop window must be stated and kept below the overdrive of a vrefn unit.
     - after_trim prints the peak bank drop of slice 7 at each supply and temperature: 47 to 89 mV at 1.08 V and 0 C, 53 to 102 mV at 1.08 V and 70 C, 73 to 146 mV at 1.32 V and 0 C, 80 to 164 mV at 1.32 V and 70 C over the 5 samples. All stay below the overdrive of a vrefn unit (about 0.25 V), but the drop moves by a factor of two to three across supply and temperature, and these samples are dominated by the latch offset (row 9) [after_trim].
   * - 15
     - The offset split of the header plan did not fit the power limit.
     - major
     - Split favours the banks, power counts the latch gates.
     - Still open: the latch takes the larger share in this cut. See the offsets and power rows.
   * - 16
     - The SR latch loaded the outputs by its stored state, a memory of up to 20 mV.
     - major
     - Two identical inverters between the outputs and the SR latch. Bank-drain clamps and an output equalizer were added after runs showed a 31 mV memory (doc/failures/decision-memory.md).
     - Slice 7 bisected after +50 mV and after -50 mV cycles: +2.96 mV after a +50 mV cycle and +1.44 mV after a -50 mV cycle, a memory of 1.52 mV [review hysteresis].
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
     - delay at ss_cold: 1.40 ns at ss_cold against 1.53 ns at ss_hot, so ss_hot, not ss_cold, sets the delay [delay, ss_cold]. The latch node waveforms are in the bench's run folder.
   * - 21
     - Finger gates on vrefn float at the slow corners and follow da.
     - major
     - Changed design: no finger gate is driven, every finger gate is a reference line.
     - Not applicable to this slice. trim_range at the other corners covers the step.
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

Commands
--------

=================  ===========================================================================
Run                Command
=================  ===========================================================================
review macro       ``python3 benches/review.py macro``
review early       ``python3 benches/review.py early``
review hysteresis  ``python3 benches/review.py hysteresis``
review groups      ``NAKEDFLASH_SEED=1 python3 benches/review.py groups``
codes, tt          ``signoff run signoff/nakedflash.toml`` (bench codes at tt)
trim_range, tt     ``signoff run signoff/nakedflash.toml`` (bench trim_range at tt)
after_trim         ``signoff run signoff/nakedflash.toml`` (bench after_trim, 5 samples)
delay, ss_cold     ``signoff run signoff/nakedflash.toml`` (bench delay at ss_cold)
signoff run        ``signoff run -j 8 signoff/nakedflash.toml``
=================  ===========================================================================
