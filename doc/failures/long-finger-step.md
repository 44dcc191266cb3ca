# Trim step set by the finger's channel charge

A trim finger must have about 0.05 of a unit's conductance, so at the minimum width of 0.15 um it is 10 to 20 um long. With 20 um fingers and short 0.3/0.13 um steering switches the mean step was 2.94 mV, but the step at the sign transition was 3.95 mV, and shortening the finger to 5 um hardly changed it. A 20 um finger's channel is an RC line with a time constant of tens of nanoseconds. During a decision the drain sees its channel charge rather than its DC conductance, and that charge differs between a finger on vrefp and one on vrefn whatever the length.

The fix puts the finger's resistance back in charge. The steering switches are narrow and long (0.15/0.5 um, about 14 kohm each copy), which keeps the line's charge off the bank drain during the decision while adding little to the DC resistance of a 10 um finger. With the first, larger latch and 10 um fingers a one-slice bisection at typical gave a mean step of 2.09 mV. The smaller latch that the slice uses now lowered it to 1.32 mV, so the fingers were shortened to 6.5 um. The trim_range bench of the sign-off run then gave a mean step of 1.80 to 1.85 mV and a range of at least 53 mV each way at every corner. The single steps still scatter by about 1 mV because of the slice's 1.5 mV memory, so the step rows stay open.
