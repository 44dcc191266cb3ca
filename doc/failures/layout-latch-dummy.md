# Latch dummy drawn at the equalizer's size

The first slice layout sized each dummy from a neighbouring finger, and took the finger after it only when that finger continued the dummy's diffusion. The latch nMOS fingers each sit on a diffusion of their own, so the dummy at the start of that group copied the equalizer finger before it (1/0.13 um) instead of a latch finger (2.5/0.5 um). LVS passed regardless, because shorted dummies are dropped before the match. The mismatch was seen as a 1 um dummy in the extracted netlist (`signoff extract signoff/nakedflash.toml slice`).

The fix pairs the dummies of a row around their matched group. The first of a pair copies the finger after it and the second the finger before it, and layout/slice.py stops on a row with an unpaired dummy. The test `test_dummies_copy_their_group` holds the latch case.
