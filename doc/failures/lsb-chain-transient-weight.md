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

A fix must make the lowest bits' dynamic current follow their DC conductance, for example by building bits 0 and 1 from short groups with a high-value kit resistor in series, which carries little capacitance, or by isolating the chains from the bank drains with the steering switch during the decision. Both change the slice and its layout, and are not done yet.
