* SR latch delay

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.temp 27
.include sg13g2_stdcell.spice
.include cells/sr_latch.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* Slice outputs, outa falls in odd cycles and outb in even ones
vouta outa 0 pulse({vdd} 0 0.5n 100p 100p 2n 10n)
voutb outb 0 pulse({vdd} 0 5.5n 100p 100p 2n 10n)

* Slice output inverters
xset_n set outa 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xset_p set outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset_n reset outb 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xreset_p reset outb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xlatch set reset q qb vdd 0 sr_latch

* Thermometer line and one encoder input
cline q 0 10f
xencoder_input encoder_out q vdd 0 sg13g2_inv_1

.control
save set reset q qb vdd
tran 2p 20n

* Take the third and fourth cycles, after the latch has left its power-up state
let half = 0.5 * v(vdd)[0]
meas tran set_rise_s when v(set)=half rise=1 td=10n
meas tran q_rise_s when v(q)=half rise=1 td=10n
meas tran reset_rise_s when v(reset)=half rise=1 td=15n
meas tran qb_rise_s when v(qb)=half rise=1 td=15n
meas tran q_held_high_v find v(q) at=14.9n
meas tran q_held_low_v find v(q) at=19.9n

let set_to_q_ns = (q_rise_s - set_rise_s) * 1e9
let reset_to_qb_ns = (qb_rise_s - reset_rise_s) * 1e9
let latch_delay_ns = max(set_to_q_ns, reset_to_qb_ns)
print set_to_q_ns reset_to_qb_ns latch_delay_ns
.endc

.end
