# Wide single-finger pMOS

Latch pMOS and header sizes above about 12 um drawn as one finger gave less drain current than the same width split into fingers in the kit's models, so widening the header past that point made the latch slower, not faster. The effect comes from the model's width dependence rather than from a physical limit of one finger.

Every pMOS wider than 8 um in the slice, the bias cell and the clock driver is now drawn with `ng` of 2 or more, so no finger is wider than 8 um.
