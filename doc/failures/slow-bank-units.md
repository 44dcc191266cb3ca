# Bank units too slow for the reset

Units of 0.6/5 um gave the input node of a bank a time constant of about 1.9 ns with the 3 kOhm source, so a new input had not settled when the slice was released and the threshold depended on the previous sample. The 0.3/2.5 um unit keeps the same W/L of 0.12, so the bank's conductance and the threshold are unchanged, at a quarter of the gate area.

The smaller unit costs matching, about 4 mV of the slice's sigma comes from the banks, and it makes the least significant trim chain 30 um long, which sets the reset memory that the memory bench measures (finding 27 of the design review).
