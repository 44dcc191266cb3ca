# Latch pMOS sources on the detector clock line

The first netlist of the equalized slice named the node between the header and the latch pMOS `hdr`, which is also the name of the clock driver's detector-foot phase. In the macro every slice's pMOS sources were then joined to that clock line, so the headers of all fifteen slices fought the clock driver's `hdr` inverter, and a slice's latch current depended on its neighbours' decisions.

The node is now `top`, local to the slice, and the header `xh` drives it from `hdrb`. The symptom had looked like a weak latch pMOS at the whole macro while the one-slice tuning runs were fine, so a node name shared with a port of another cell is worth checking first when a macro run disagrees with the single slice.
