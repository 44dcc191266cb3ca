# Doubling the latch nMOS area

The offsets bench gave a threshold sigma of 6.0 to 12.4 mV over the fifteen slices (20 samples, tt, extracted slice), so offset_sigma_08 missed the 12 mV limit by 0.4 mV. Mismatch on one device group at a time (slice 7, tt, schematic, transient threshold about the DC one, 12 to 20 samples) put about 7.3 mV in the latch nMOS, 6.3 mV in the latch pMOS with their header, 3.9 mV in the banks, 3.1 mV in the pull-ups, 2.2 mV in the trim fingers and switches, and 1.2 mV in the output stage. A two or four times larger equalizer moved the threshold of the two samples tried by 0.01 to 0.5 mV, so the pull-ups' share does not come through a weak equalizer.

The latch nMOS were tried at 20/0.5 um, with and without 12/0.3 um latch pMOS. On the same 12 samples the threshold moved towards zero in most samples (for example -20.0 to -15.2 mV and -21.9 to -14.8 mV), and the 5 mV delay at ss_hot on the schematic fell from 1.23 to 1.09 ns. The search at ss_hot on the schematic without mismatch then set codes -11, -11 and +10 on slices 0, 7 and 14 against -4, -2 and +4 with the present latch. That search ran while the bias node was still settling to its clocked level (clocked-bias-drift.md), so the apparent shift of about 20 mV may belong to the drift rather than to the larger latch, and it was not repeated from the clocked level. The attempt was not taken, and the latch stays at 10/0.5 um.
