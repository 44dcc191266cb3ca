# The drawn slice couples the header phase unequally to the two outputs

The extracted slice decided about 5 mV above its DC threshold in the 15-slice fixture at tt, and slice 7 alone on the slice rig decided 13 mV (tt) to 34 mV (ss_hot) below it, while the schematic slice decided within -5 to 0 mV of it at every corner tried. The memory bench runs showed the same offsets on slices 0, 7 and 14.

The extracted netlist couples hdr to outb by 4.72 fF and to outa by 3.34 fF. It also couples top (the latch pMOS header node) by 2.02 against 1.34 fF and rst by 0.45 against 0.02 fF. hdr rises while the latch is still close to its trip point, so the difference kicks the outputs apart. Adding only the missing 1.38 fF between outa and hdr to the extracted netlist moved slice 7's threshold from about -20 mV to above +10 mV, so the threshold moves by roughly 20 mV per femtofarad of hdr imbalance. Balancing all five clock couplings of outa, outb, da and db together (rst, rstb, hdr, hdrb, top) brought the threshold back to within -5 to 0 mV, as on the schematic. These were scratch runs of slice 7 at tt on the slice rig with decisions at -40 to +20 mV.

Moving the equalizer, the bank-drain tie and half of the header to the other side of their rows, so that the devices stand mirrored, did not help. The extracted rst coupling then grew to 2.57 against 0.18 fF and hdr stayed at 4.80 against 3.30 fF, because the router packs the phase nets' Metal2 tracks beside one output track or the other. A fix needs either mirrored tracks for the clock phases around the output pair (for example hdr and hdrb side by side between outa and outb, where their opposite edges cancel) or a latch that is less sensitive to the hdr edge. The slice layout is therefore still open, and the rows that run on the extracted slice carry this offset.

A second try ordered the Metal2 tracks of every band that holds both outputs symmetrically about the phases (near output, rst, hdr, a second rst track, far output, then the other nets and the remaining phases), stood the equalizer, the bank-drain tie and the header half on each side of the latch pairs, and placed the output trunks first. It passed DRC and LVS, and every phase then coupled to outa and outb within 0.13 fF (hdr 2.30 against 2.18 fF, rst 2.83 against 2.72 fF). Slice 7's transient threshold came within 0.6 mV of its DC one at tt and 2.6 mV at ss_hot, and the trim steps at tt, ss_hot and ff_cold evened out to -1.6 to 4.5 mV. But the CI run of commit c07def7 showed that the hdr kick had been hiding the slice's memory of its last decision. Without it, the memory bench gave 9.1 mV at tt and 24.9 mV at ss_hot (1.9 and 4.1 mV before), trim_range at ss_cold alternated between steps of -20.9 and +24.6 mV, codes at ss_cold converted 15 of 16 centres, trimmed_error rose to 26.0 mV and power to 3.30 mW. The run was stopped there and the change was not taken. A balanced layout needs a reset that clears the last decision without the help of an unbalanced kick.
