# The drawn slice couples the header phase unequally to the two outputs

The extracted slice decided about 5 mV above its DC threshold in the 15-slice fixture at tt, and slice 7 alone on the slice rig decided 13 mV (tt) to 34 mV (ss_hot) below it, while the schematic slice decided within -5 to 0 mV of it at every corner tried. The memory bench runs showed the same offsets on slices 0, 7 and 14.

The extracted netlist couples hdr to outb by 4.72 fF and to outa by 3.34 fF. It also couples top (the latch pMOS header node) by 2.02 against 1.34 fF and rst by 0.45 against 0.02 fF. hdr rises while the latch is still close to its trip point, so the difference kicks the outputs apart. Adding only the missing 1.38 fF between outa and hdr to the extracted netlist moved slice 7's threshold from about -20 mV to above +10 mV, so the threshold moves by roughly 20 mV per femtofarad of hdr imbalance. Balancing all five clock couplings of outa, outb, da and db together (rst, rstb, hdr, hdrb, top) brought the threshold back to within -5 to 0 mV, as on the schematic. These were scratch runs of slice 7 at tt on the slice rig with decisions at -40 to +20 mV.

Moving the equalizer, the bank-drain tie and half of the header to the other side of their rows, so that the devices stand mirrored, did not help. The extracted rst coupling then grew to 2.57 against 0.18 fF and hdr stayed at 4.80 against 3.30 fF, because the router packs the phase nets' Metal2 tracks beside one output track or the other. A fix needs either mirrored tracks for the clock phases around the output pair (for example hdr and hdrb side by side between outa and outb, where their opposite edges cancel) or a latch that is less sensitive to the hdr edge. 
The fix orders the Metal2 tracks of every band that holds both outputs symmetrically about the phases: the near output, rst, hdr, a second rst track joined through rst's Metal3 trunk, the far output, then the other nets, and the remaining phases (hdrb, rstb, pub, top) behind a spare track. The near output alternates from band to band. The equalizer, the bank-drain tie and the header now stand half on each side of the latch pairs, because track order alone left rst about 0.5 fF apart, and the output trunks are placed first with the columns beside them kept clear. The couplings from the extraction of `signoff run signoff/slice.toml` (fF, outa against outb):

| Net | Before | After |
|---|---|---|
| hdr | 3.52 / 4.88 | 2.30 / 2.18 |
| hdrb | 0.00 / 0.11 | 0.07 / 0.11 |
| rst | 0.04 / 0.64 | 2.83 / 2.72 |
| rstb | 0.49 / 0.14 | 0.11 / 0.10 |
| top | 1.33 / 2.03 | 1.87 / 1.84 |
| all wiring | 28.74 / 28.12 | 25.98 / 24.56 |

Slice 7 on the slice rig then decided 0.12 mV above its DC threshold at code 0 and 0.63 mV above it at code -32 at tt, against 13.38 mV before, and 2.6 mV above it at ss_hot, against 9.9 mV. The delay bench gave 1.11 ns at tt and 1.76 ns at ss_hot (1.07 and 1.84 ns before), and its trimmed thresholds lay 10.75 mV under to 2.15 mV over their DC ones at tt. These runs used `signoff sim signoff/nakedflash.toml delay` at tt and ss_hot on the changed layout and on the one before it. The slice grew from 66.50 to 71.00 um in height (3661 um2). The bank drains still couple 2.69 fF to outa against 1.15 fF to outb, and outa carries 1.4 fF more wiring, which the ss_hot residual may come from.
