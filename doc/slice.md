# Comparator slice

The slice is a Lewis-Gray comparator with an equalized reset, after the equalized latch of L. de Lamarre, M.-M. Louërat and A. Kaiser, "A 4-bit flash converter built from MOS transistors, consuming 3.8 mW at 300 MHz" (in French), sections 2.2 and 3. Unlike that latch, the slice does not take its reset current from the latch inverters at their trip point. Two pMOS current sources, biased from the references by a shared bias cell, supply it. cells/slice.spice holds the slice as one subcircuit of 242 sg13_lv transistors. The top level places fifteen copies that differ only in the straps of their reference units.

## Operation

Each side has a bank of 28 identical triode units and the trim groups steered to it, from vss to its bank drain, da on side A and db on side B. Fourteen units take the input (vinp on side A, vinn on side B), and fourteen are reference units whose gates (ga0 to ga13, gb0 to gb13) are strapped to vrefp or vrefn at the top level. The straps set the slice's threshold Vth(n), given in the README under Operation. The units must stay in triode at the threshold, so the bank drop must stay below the overdrive of a unit on vrefn. A unit's conductance is then linear in its gate voltage, and a common-mode move of the inputs or of the references changes both sides alike.

While clk is low the slice resets. The equalizer (xen on rst, xep on rstb) joins outa and outb. The header xh is off, so the latch pMOS pair carries no current and only the latch nMOS act, with their sources on the bank drains. Once pub falls, late in the low phase, the pull-ups feed the reset current into outa and outb. It flows through the latch nMOS into the banks. The side whose bank conducts more draws more of it, the difference flows through the equalizer, and the threshold is the input at which that difference is zero. The reset state is stable only while the equalizer's conductance outweighs the negative conductance of the cross-coupled latch nMOS, which the equalizer's size provides (below).

The bank degenerates the latch nMOS, so a threshold difference between them refers to the input by about 2 (Vov,u - Vd/2) / Vd, where Vov,u is a unit's mean overdrive and Vd the bank drop. The reset current is mirrored from a replica of the bank in the bias cell, so Vd follows the unit overdrive rather than the supply, and the referral with it. Because the pMOS pair is cut off in reset, its mismatch does not enter the DC balance and acts only through the regeneration.

When clk rises, rst and hdrb fall first. The equalizer's nMOS opens, and the header joins the latch pMOS. One stage later rstb and pub rise, which opens the equalizer's pMOS and cuts the pull-ups. The difference current splits the outputs and the latch regenerates. The output on the side with the stronger bank falls towards its bank drain and the other rises to vdd. The pMOS raise the latch's metastable level and with it the latch current, which speeds the decision. After the decision no static current flows until pub falls again.

hdr rises with rstb. It turns on the bank-drain tie xtie, so that both trim banks see the same drain whatever the decision, and it switches on the detector feet. Each detector is a NAND of one output and hdr (xdap, xdan and the foot xdaf on outb, the mirror on outa), skewed to trip about 0.15 V above the latch's metastable level, and an inverter follows it. A detector therefore fires on the output that rises. above follows outb and below follows outa, so above rises when vinp - vinn is above the threshold. In reset hdr is low, the feet are off because the equalized outputs sit above the trip, and a small pMOS restores each detector node to vdd. above and below are then both low, and the SR latch outside the slice holds the last decision.

### Trim

Every trim bit has a group of fingers with their gates on vrefp (xfp0 to xfp5) and one on vrefn (xfn0 to xfn5). No finger gate is switched, so none floats or follows the bank drains (doc/failures/floating-finger-gates.md). Four drain switches send one group of the bit to side A and the other to side B. Every group is built from one finger of 0.15/0.94 um, in series chains, so every weight is an exact ratio of one geometry. The switch resistance is scaled with the group for the same reason. A local inverter makes the inverse of each trim bit.

| Bit | Fingers in series | Switch W/L (um) | Set bit sends to side A |
|---|---|---|---|
| 0 | 32 | 0.15/1.04 | vrefn group |
| 1 | 16 | 0.15/0.52 | vrefn group |
| 2 | 8 | 0.15/0.26 | vrefn group |
| 3 | 4 | 0.15/0.13 | vrefn group |
| 4 | 2 | 0.3/0.13 | vrefn group |
| 5 (sign) | 1 | 0.6/0.13 | vrefp group |

A code c from -32 to +31 moves the threshold by step x (c + 1/2), and a positive code raises it. The LSB chain has about 0.042 of a unit's conductance, which puts the design step at about 0.042 x 50 mV, or 2.1 mV. The trim_range bench measures the real steps at every corner (rows trim_step_min and trim_step_max).

### Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | Input pair, gates of the input units of side A and side B |
| vrefp, vrefn | input | References, gates of the trim fingers |
| ga0 to ga13, gb0 to gb13 | input | Reference unit gates of side A and side B, strapped to vrefp or vrefn at the top level |
| trim0 to trim5 | input | Static trim code, two's complement, trim5 is the sign |
| rst, rstb | input | Equalizer gates, rst high and rstb low in reset |
| pub | input | Pull-up switch gates, low while the reset current flows |
| hdr | input | Detector feet, detector restore and bank-drain tie, high in evaluation |
| hdrb | input | Header gate, low in evaluation |
| vbp | input | Pull-up bias from the bias cell |
| above | output | High after a decision above the threshold, low in reset |
| below | output | High after a decision below the threshold, low in reset |
| vdd, vss | supply | 1.08 to 1.32 V |

## Device sizes

The reasons come from the comments beside the devices in cells/slice.spice. Figures in them are sizing estimates unless a note is named. Every length and width is in um.

| Devices | Type | W/L | Reason |
|---|---|---|---|
| xia0 to xia13, xib0 to xib13 (input units) | nMOS | 0.3/2.5 | W/L of 0.12 keeps the LSB trim chain at 30 um, and 0.75 um2 keeps the input load near 0.2 pF a slice |
| xra0 to xra13, xrb0 to xrb13 (reference units) | nMOS | 0.3/2.5 | Same unit as the input units |
| Trim fingers in slice_chain1 to slice_chain32 | nMOS | 0.15/0.94 | One finger has 0.042 x 32 of a unit's conductance, so the 32-finger chain of bit 0 has 0.042 |
| xsna, xsnb, xspa, xspb (steering switches) | nMOS | 0.15/1.04 to 0.6/0.13 by bit | Conductance scaled with the group, so the weights stay binary. The bit-4 switch is about 2 % of its chain's resistance |
| xtn0 to xtn5, xtp0 to xtp5 (trim bit inverters) | nMOS, pMOS | 0.3/0.13, 0.6/0.13 | Local inverse of each trim bit |
| xtie (bank-drain tie) | nMOS | 1/0.13 | On from hdr until the reset, so both trim banks see the same drain whatever the decision |
| xna, xnb (latch nMOS) | nMOS | 10/0.5 | Sources on the bank drains. 5 um2 is the compromise between their mismatch and speed. Their referral is about 2.4 at a 0.23 V bank drop (doc/failures/reset-current-headroom.md) |
| xpa, xpb (latch pMOS) | pMOS | 10/0.2 | Raise the metastable level and so the latch current, for speed. The 5 mV decision took 1.23 ns at ss_hot on the schematic with these sizes (doc/failures/latch-nmos-area.md) |
| xh (header) | pMOS | 12/0.13, ng = 2 | Both latch pMOS at full current without limiting the regeneration |
| xpua/xsource, xpub/xsource (pull-up sources) | pMOS | 42/1, ng = 6 | 3.5 times the bias diode. Long and wide for saturation at 1.08 V and a small mismatch |
| xpua/xswitch, xpub/xswitch (pull-up switches) | pMOS | 2/0.13 | About 0.1 V drop at the reset current |
| xen, xep (equalizer) | nMOS, pMOS | 2/0.13, 4/0.13 | Together about 2 kohm at mid-supply, twice the latch's negative conductance at ss |
| xdap, xdbp (detector pMOS) | pMOS | 1/0.13 | With the detector nMOS, trip about 0.15 V above the latch's metastable level |
| xdan, xdbn (detector nMOS) | nMOS | 0.6/0.13 | As above |
| xdaf, xdbf (detector feet) | nMOS | 1.2/0.13 | Off in reset, where the outputs sit above the trip |
| xdar, xdbr (detector restore) | pMOS | 0.3/0.13 | Restore the detector in reset, so its Miller load on the output never depends on the last decision |
| xian, xiap, xibn, xibp (output inverters) | nMOS, pMOS | 0.6/0.13, 1.2/0.13 | Drive above and below into the SR latch |

## Bias cell

The bias cell (cells/bias.spice) sets vbp, the gate of all thirty pull-up sources, from the references. A pair of kit resistors takes the reference midpoint vcm. vcm drives the gate of a level shifter whose source is a replica bank of eight slice units, four on vrefp and four on vrefn, so that their mean gate equals a slice's at its threshold. The replica's drop is vcm minus the level shifter's gate-source voltage. Because the level shifter has the unit's length and runs in saturation, that drop tracks the units' overdrive. The replica's current flows through a pMOS diode, and each pull-up source, at 3.5 times the diode, delivers what a side of 28 units draws at the same drop. The slice's bank drop in reset therefore sits near the replica's.

| Devices | Type | W/L (um) | Reason |
|---|---|---|---|
| xdivp, xdivn | rhigh | 0.5/40 | Reference midpoint, about 120 kohm each, so about 1.5 uA from the references |
| xshift (level shifter) | nMOS | 8/2.5, ng = 2 | Unit length in saturation, so the replica drop tracks the unit overdrive. Sets the drop near 0.4 of the mean unit overdrive |
| xr0 to xr7 (replica bank) | nMOS | 0.3/2.5 | Slice unit, 8 of a side's 28 |
| xdiode (mirror diode) | pMOS | 12/1, ng = 2 | One pull-up source is 28/8 of it. Wide for a low source-gate drop at 1.08 V |

The cell has no feedback loop, so it has no loop stability to show. Its one operating point is where the diode's current, which falls as vbp rises, meets the level shifter's, which rises with vbp. benches/bias.py shows this at every corner. It forces vbp from 0 V to vdd in 5 mV steps on the bias cell alone and counts the zeros of the forcing current (row bias_operating_points, exactly one). It then starts the bias cell with the pull-ups and phase loads of all fifteen slices, clk held low, from a 100 ns supply ramp (row bias_startup) and from vbp held at vdd and at 0 V (row bias_held_starts). The rows and their limits are in signoff/nakedflash.toml.

## Layout

layout/slice.py draws the slice from cells/slice.spice with klayout.db and the kit's MOS PCells. You build it with `make layout`, which writes build/gds/slice.gds and then runs the project's own LU.b and wide-line spacing checks (layout/rules.py). `make layout-picture` renders doc/slice_layout.png. The slice has twelve rows of devices and three tap rows. It measures 51.56 x 66.50 um (3429 um2), with the 242 transistors drawn as 288 fingers (both printed by `python3 layout/slice.py`).

| Rows, bottom up | Contents |
|---|---|
| 1 to 4 | Banks, 14 units a row, a dummy at each end |
| Tap | vss |
| 5 to 8 | Trim chains, two pairs of rows, a dummy on vss at each end |
| Tap | vss |
| 9 | Steering switches over their chains, trim bit inverter nMOS |
| 10 | Latch nMOS, equalizer nMOS and bank-drain tie, with the output stage nMOS mirrored around them |
| 11 | Latch pMOS and header, equalizer pMOS and pull-up switches, with the output stage and trim inverter pMOS mirrored around them |
| Tap | vdd |
| 12 | Pull-up sources |

The matched groups are placed in common centroid. In the bank rows, units of one side share a drain in pairs, and rows 3 and 4 repeat rows 2 and 1 reversed, so the banks of both sides share one centroid. The reference units are numbered from the centre outwards in pairs placed 180 degrees apart, so the first n units of each side, which slice n straps differently from the rest, sit about the bank centre. Each reference gate has a Metal3 lane of its own down to the bottom edge. The latch nMOS are drawn as A B B A twice, each finger on its own diffusion. The latch pMOS stand A B B A by pairs on the shared header, and the pull-up sources A B B A by pairs, three times over. Each trim chain is cut in half and the halves are crossed over a pair of rows, with the p chain in the lower left and upper right places and the n chain in the other two (doc/failures/layout-trim-centroid.md). Bit 0 fills the first pair of rows, with the single fingers of bit 5 stacked at its middle, and bits 1 to 4 stand side by side in the second pair.

Dummies come in pairs around their matched group. The first copies the finger after it and the second the finger before it (doc/failures/layout-latch-dummy.md). The script stops if a dummy has no partner, if the drawing and the schematic differ, or if the gate centroids of a matched group (banks, latch nMOS, latch pMOS, pull-up sources and trim bits 0 to 4) lie more than 10 nm apart.

Horizontal Metal2 tracks run in bands between the rows, and vertical Metal3 trunks join the bands. The nets of side A and side B are drawn as mirror images. The ports are Metal3 pins. vinp, vinn, vrefp, vrefn, vss and the reference gates leave at the bottom edge, towards the straps, and the other ports at the top edge. One n-well covers both pMOS rows and the vdd tap.

CI checks the drawn slice against its schematic with signoff/slice.toml, which also holds the DC threshold of the extracted slice 3 in reset within 5 mV of its ideal -200 mV (row threshold_3). Every bench of signoff/nakedflash.toml simulates the extracted slice.

## Known limits

- The drawn slice couples hdr and the other clock phases unequally to outa and outb, because the router places the phase tracks beside one output or the other, so the extracted slice decides away from its DC threshold until the phase tracks are mirrored about the output pair or the latch is made less sensitive to the hdr edge (doc/failures/layout-clock-coupling.md).
- At ss_hot the extracted slice 7 alternated its decision from cycle to cycle for inputs between -10 and +10 mV, because the equalizer did not clear the outputs within the reset, and a wider equalizer cures it but at four times the width slowed the 5 mV decision from 1.51 to 1.70 ns against the 1.5 ns limit (doc/failures/reset-memory-ss-hot.md).
- Once the clock starts, vbp settles from its DC level to a lower clocked level with a time constant near 60 ns at ss_hot and the thresholds drift for about 300 ns, so the benches start from the clocked level and you should let the clock run at least that long before a trim search (doc/failures/clocked-bias-drift.md).
- If you simulate fewer than fifteen slices, you must keep the absent slices' gates on rst, rstb, hdr and hdrb, because without them the phase edges are faster and the extracted slice 7 decided about 20 mV lower at tt than in the 15-slice fixture (doc/failures/slice-rig-clock-load.md).
- The latch nMOS carry the largest share of the offset, and offset_sigma_08 missed the 12 mV limit by 0.4 mV in 20 samples at tt on the extracted slice, and a latch nMOS of twice the area was tried but not taken, because its trim search at ss_hot ran while the bias node was still settling and was not repeated (doc/failures/latch-nmos-area.md).
