# SR latch too slow at the slow corner

The plain cross-coupled NOR2 pair missed the 0.15 ns budget at ss and 1.08 V. With the sizes now in cells/sr_latch.spice and the two follower devices removed, benches/sr_latch.sp at ss and 0 C gave 0.179 ns from set to q. Widening the pair did not close the gap while it was driven from the slice's 0.5/1 um output inverters.

A rising set reaches q through two stages. qb must first fall below vdd - |Vtp|, which at ss, 0 C and 1.08 V is almost exactly vdd/2, and only then does the series pMOS stack start to charge 13 fF of thermometer line. Wider pMOS load qb and the slice inverter in turn, so the set edge itself becomes slower and the gain is lost.

The fix adds one nMOS follower from vdd to q with its gate on set, and its mirror from vdd to qb on reset. The follower lifts q in one stage as soon as set rises, and the NOR stack finishes the swing to vdd. It turns off once q is high, and because set and reset are never high together it never fights the pull-down. The same bench then gives 0.139 ns at ss and 0 C, and the pair could be made smaller as well.
