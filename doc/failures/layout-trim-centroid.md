# Trim chains placed side by side

The first slice layout drew each trim bit's two chains as mirror images about their top contacts, with the p chain wholly left of the n chain and no dummies at the ends of the chain rows. The centroids of a bit's p and n chains lay 19.6 um apart for bit 0, 20.0 um for bit 1, 10.4 um for bit 2 and 2 to 6 um for bits 3 to 5. A gradient across the block then moves the threshold at code 0 and each bit's weight, which the trim search can only partly absorb.

The fix cuts every chain in half and crosses the halves over a pair of rows. The p chain takes the lower left and upper right places and the n chain the other two, so both share one centroid whatever the row pitch. Bit 0 fills the first pair of rows, and bits 1 to 4 share the second. Bit 5 has one finger a chain, so its p finger is placed under its n finger in the middle of bit 0, at one x. Every chain row now ends in a dummy on vss. layout/slice.py checks the gate centroids of the banks, the latch pairs, the pull-up sources and trim bits 0 to 4 after placement and stops if they differ by more than 10 nm (`make layout` prints "centroids within 0 nm").

The crossed chains need more Metal2 tracks and slightly wider rows, so the block grew from 51.18 x 63.51 um (3250 um2) to 51.56 x 67.00 um (3455 um2).
