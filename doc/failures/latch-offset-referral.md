# Latch mismatch dominates the threshold

With mismatch, one-slice bisections of slice 7 at tt gave thresholds of +175 mV and +271 mV for two seeds, and a third seed had no threshold inside +-400 mV. The fixture's offsets bench could not bracket several slices of every sample in a +-100 mV window.

A run with mismatch on one group of devices at a time (`NAKEDFLASH_SEED=1 python3 benches/review.py groups`, slice 7 at tt, nominal threshold +2.1 mV) gave thresholds of -110.5 mV with mismatch on the latch nMOS alone, -25.4 mV on the latch pMOS, +27.0 mV on the reset switches and equalizer, +13.7 mV on the evaluate switches, +8.2 mV on the steering switches, -8.2 mV on the fingers and +1.2 mV on the bank units. The contributions do not add, so the latch works far from small signal. At the trip point the latch nMOS have a gate drive of only about 0.05 V above threshold, and the bank drop is 0.04 to 0.1 V. The latch's threshold mismatch then refers to the input by roughly 4 Vov,unit / (2 Vd + Vov,latch), which is 10 to 20. A larger latch (40/0.5 um) or longer bank units (0.3/2 um) did not cure it in the same test.

The cause is the latch's operating point, not the bank. The fix needs a trip point high enough that the latch nMOS run with a few hundred millivolts of gate drive while the bank drop stays in the triode window, which is the sizing the reference paper describes for its latch transistors. This is open work, so the offsets, trim and after-trim rows stay in signoff/pending.
