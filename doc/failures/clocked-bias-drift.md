# Thresholds drift while the bias node settles to its clocked level

At ss_hot on the extracted slice the trim search of the delay bench set code +16 on slices 0, 7 and 14 alike, 30 to 40 mV from where they belong, and the following 5 mV decision went the wrong way. The first three decisions of the search had all gone "above" whatever the code.

The bias node vbp starts every transient at its DC level, where all thirty pull-ups conduct. Once the clock runs, each pull-up source leaves saturation for the half cycle its switch is open, and the charge of its 42 um2 channel moves vbp once a cycle. The clocked average of vbp then lies 36 mV below the DC level at ss_hot (475 mV at the start, 440 mV after 185 ns), and the diode of the bias cell, with about 8 pF of pull-up gates on it, settles that difference with a time constant near 60 ns. While it settles, the bank-drain difference at the end of the reset moved from -8.4 mV to -2.1 mV over 37 cycles on slice 7 at code 0 (extracted slice, no mismatch), which refers to the input by about 4, and on the schematic from +3.6 to -0.07 mV (scratch runs of slice 7 at ss_hot with the bench rig, printing v(da) - v(db), v(vbp) and the outputs at each rising edge).

With vbp started at its clocked level (0.439 V by an initial condition), the same run sat at -1.99 mV from the first cycle and -1.84 mV after 13 cycles, so nothing else settles slowly.

A chip in use has run its clock long before a search, so the benches start each transient from the clocked level of vbp: a short run of the bias cell with the thirty pull-ups on the clock finds it, and the bench's operating point takes it as an initial condition. The threshold drift after the clock starts, about 300 ns at ss_hot, belongs in the integration notes. A bias loop fast enough to hide it would need several times the bias current or much smaller pull-up sources, which the power and the pull-ups' share of the offset do not allow.
