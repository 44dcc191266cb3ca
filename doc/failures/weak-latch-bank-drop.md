# Bank drop too small for the latch

The first sizing used 0.5/0.5 um bank units and a 6/1.5 um latch nMOS. At the latch's trip point the banks carried only about 40 uA at a drop of 9 to 16 mV. The outputs sat at the trip point (0.48 V) for over a nanosecond at 5 mV overdrive, and the latch's own mismatch referred to the input by about 2 Vov / Vd, which is 60 at that drop.

The bank and the latch were then sized together at the metastable operating point, a DC operating point with the evaluate switches on, which converges to the symmetric state. Bank units of 0.3/1 um with a 40/0.5 um latch nMOS and a 16/0.5 um latch pMOS put the drop at about 0.13 V, but drew 1.4 pC a cycle for each slice (about 5 mW for fifteen) and took 2 ns to decide. The slice now uses a 12/0.3 um latch nMOS and a 5/0.25 um latch pMOS, which draw 0.65 pC a cycle and decide in about 1.1 ns. The offset that this smaller latch costs is described in latch-offset-referral.md.
