* SR output latch

.subckt sr_latch set reset q qb vdd vss

* q = NOR(reset, qb)
xq_reset_n q reset vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pulls q down in one stage, into 13 fF of line
xq_hold_n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only holds q low, small to keep qb light
xq_reset_p q_stack reset vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ supply side of the stack, already on, twice the q-side device
xq_hold_p q qb q_stack vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ switches last, next to q, its gate is most of the load on qb

* qb = NOR(set, q), mirror of the q gate
xqb_set_n qb set vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as on the q side, so both slice inverters see the same load
xqb_hold_n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only holds qb low, small to keep q light
xqb_set_p qb_stack set vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as on the q side
xqb_hold_p qb q qb_stack vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as on the q side

* Followers lift q from set and qb from reset in one stage, because the rise through the NOR pair takes two stages and a series pMOS.
* They turn off once their output is high, and set and reset are never high together.
xq_assist vdd set q vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes about 40 ps off set to q at ss
xqb_assist vdd reset qb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror, keeps the inputs symmetric

.ends sr_latch
