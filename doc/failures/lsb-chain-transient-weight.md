# The longest trim chains weigh more in a decision than in DC

The transient thresholds of slice 7 at tt were bisected to 0.25 mV at single-bit codes, each after its DC threshold, on the slice rig with the absent slices lumped. Each code was bisected straight after the change and again after 8 settling cycles, and both gave the same thresholds to within 0.75 mV, so the fingers do settle between codes.

| Code | DC, extracted (mV) | Transient, extracted (mV) | Transient minus DC, extracted (mV) | Transient minus DC, schematic (mV) |
|---|---|---|---|---|
| 0 | +0.29 | +13.66 | +13.38 | -4.62 |
| +1 (bit 0) | +2.25 | +20.38 | +18.12 | -1.38 |
| +2 (bit 1) | +4.22 | +17.84 | +13.62 | -2.62 |
| +4 (bit 2) | +8.12 | +21.50 | +13.38 | |
| +8 (bit 3) | +15.87 | +29.00 | +13.12 | |
| +16 (bit 4) | +30.45 | +43.58 | +13.13 | |
| -32 (bit 5) | -59.77 | -46.40 | +13.38 | -4.12 |
| +31 | +59.78 | +78.41 | +18.63 | -2.63 |

Thresholds are relative to the ideal one of slice 7 (0 mV). The extracted runs used the header and cell netlist of the trim_range run at tt in the CI run of commit 97ef93f. The schematic runs used cells/slice.spice.

In DC every bit has its binary weight (1.96 mV for bit 0). In a decision, bit 0 weighs 6.7 mV on the extracted slice and 5.2 mV on the schematic, and bit 1 weighs 2.0 mV more than in DC on the schematic. Bits 2 to 5 keep their DC weights. So every code with bit 0 set decides about 5 mV higher than its DC threshold says, and the single steps from code to code alternate. This is the scatter of trim_step_min and trim_step_max, and the reason the model, which is linear in the code, misses the transistors' trimmed thresholds by 5 to 16 mV.

The bit-0 group is a chain of 32 fingers in series, about 30 um of channel, and bit 1 has 16. Such a chain is an RC line whose time constant is many nanoseconds. Its drain end follows da or db through the steering switch, and the bank drains move at the start of every evaluation. During the decision the vrefp chain and the vrefn chain then draw charging currents that differ by more than their DC conductances, because their channel resistances differ while their capacitances are almost equal. The same mechanism was met with single 20 um fingers (`long-finger-step.md`), and the series chains brought it back for the two lowest bits.

A longer bit-0 steering switch limits that charging current. With its four switches lengthened from 1.04 um in a copy of the extracted netlist, bit 0 weighed in a decision (DC weight in brackets):

| Bit-0 switch length (um) | Bit 0, transient (mV) | Single steps -1 to 0, 0 to 1, 1 to 2, 2 to 3 (mV) |
|---|---|---|
| 1.04 (drawn) | 6.72 (1.96) | -4.68, 6.72, -2.54 |
| 2.5 | 4.13 (1.88) | |
| 4 | 3.30 (1.80) | -1.26, 3.30, 2.12, 5.55 |
| 6 | 2.70 (1.70) | -0.16, 2.70, 3.22, 1.70 |
| 8 | 0.61 (1.61) | 0.92, 0.61, 6.82, -1.14 |

On the schematic an 8 um switch took bit 0 from 5.21 to 0.86 mV in a decision (1.61 mV in DC). The single steps still scatter by several millivolts, because each threshold carries the slice's reset memory of 1 to 2 mV at tt, which a step of 1.5 to 3 mV cannot absorb. layout/slice.py fits a switch of up to 4 um in the present rows. The switch was therefore left at 1.04 um. A fix needs both a lower reset memory and bit-0 and bit-1 groups whose dynamic current follows their DC conductance, for example short groups with a high-value kit resistor in series, which carries little capacitance.
