# Bank drop too small for the latch

The first sizing used 0.5/0.5 um bank units and a 6/1.5 um latch nMOS. At the latch's trip point the banks carried only about 40 uA at a drop of 9 to 16 mV, so the bank share of the decision current was tiny. The outputs sat at the trip point (0.48 V) for over a nanosecond at 5 mV overdrive, and the latch's own mismatch referred to the input by about 2 Vov / Vd, which is 60 at that drop.

The fix sized the bank and the latch together at the metastable operating point (a DC operating point with the evaluate switches on, which converges to the symmetric state). Bank units of 0.3/1 um, a 40/0.5 um latch nMOS and a 16/0.5 um latch pMOS put the drop at about 0.13 V and the trip point near 0.47 V. The referral factor is then about 7, so the latch still takes the larger share of the offset. Moving that split is open work.
