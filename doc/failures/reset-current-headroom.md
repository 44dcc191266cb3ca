# Reset current without headroom at low supply

The first bias for the reset current was a diode-connected pMOS feeding a reference unit held in saturation. At 1.08 V its drain had no headroom left below the pull-up, so the reset current, and with it the bank drop Vd, collapsed at ss_hot and the latch share of the offset grew.

The bias cell now holds a replica bank of eight units (four on vrefp, four on vrefn) at the slice's own bank drop through a level shifter of unit length (8/2.5 um, gate on the common mode). Vd then stayed between 218 and 257 mV over the supply and temperature range at the tt process, in transient runs of one slice with the other fourteen pull-ups as dummies (a tuning harness outside the project), and the latch nMOS referral follows Vd: about 6.3 at 0.12 V, 4 at 0.17 V and 2.4 at 0.23 V.
