# The reset does not clear the last decision at ss_hot on the extracted slice

At ss_hot, slice 7 of the extracted slice (no mismatch, slice rig with the clock load of the absent slices) answered inputs between -10 and +10 mV by alternating its decision from cycle to cycle, so a threshold could not be found there. The schematic slice at ss_hot was clean on the same sequence.

At 1.08 V and 70 C the equalizer's nMOS sees about 0.43 V of gate drive at the outputs' reset level and its pMOS about 0.65 V, and the extracted wiring adds about 27 fF to each output and 73 fF to each bank drain. The outputs were still 1 to 4 mV apart at the end of the reset. An equalizer twice as wide (4/0.13 um nMOS, 8/0.13 um pMOS, patched into the extracted netlist) or four times as wide removed the alternation on the same sequence. Four times as wide also slowed the 5 mV decision at ss_hot from 1.51 to 1.70 ns, against the 1.5 ns limit.

The equalizer is unchanged. A wider equalizer needs a faster latch or lighter outputs to keep the delay, which belongs with the layout rework (layout-clock-coupling.md).
