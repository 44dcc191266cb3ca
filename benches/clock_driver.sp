* Clock phase driver

.param vdd=1.2
.param evaluate_width=6u
* Set full_slice_load=1 for the slice's present reset phase load, 4u reset switches, equalizer and clamp inverter
.param full_slice_load=0
.param reset_width={2u + 2u*full_slice_load}
.lib cornerMOSlv.lib mos_tt
.temp 27
.include sg13g2_stdcell.spice
.include cells/clock_driver.spice
.option method=gear reltol=1e-4

* Driver supply, and a separate one for the loads so that power_uw is the driver's alone
vsupply vdd 0 {vdd}
vload vload 0 {vdd}

* Clock source, 80 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
rclock clock_source clk 100

xdriver clk clkr clke clk_reg vdd 0 clock_driver

* One slice's switches: reset pMOS precharge the outputs, evaluate nMOS join them to the latch nodes.
* Node xa returns to vss through the winning side (5 kohm), and xb has no path, so outb stays high like the losing output.
.subckt slice_switches clkr clke vload
xreset_a outa clkr vload vload sg13_lv_pmos w={reset_width} l=0.13u ad={reset_width*0.34u} as={reset_width*0.34u} pd={2*(reset_width+0.34u)} ps={2*(reset_width+0.34u)}
xreset_b outb clkr vload vload sg13_lv_pmos w={reset_width} l=0.13u ad={reset_width*0.34u} as={reset_width*0.34u} pd={2*(reset_width+0.34u)} ps={2*(reset_width+0.34u)}
xevaluate_a outa clke xa 0 sg13_lv_nmos w={evaluate_width} l=0.13u ad={evaluate_width*0.34u} as={evaluate_width*0.34u} pd={2*(evaluate_width+0.34u)} ps={2*(evaluate_width+0.34u)}
xevaluate_b outb clke xb 0 sg13_lv_nmos w={evaluate_width} l=0.13u ad={evaluate_width*0.34u} as={evaluate_width*0.34u} pd={2*(evaluate_width+0.34u)} ps={2*(evaluate_width+0.34u)}
couta outa 0 150f
coutb outb 0 150f
cxa xa 0 30f
cxb xb 0 30f
rxa xa 0 5k
.if (full_slice_load == 1)
xequalize outa clkr outb vload sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclamp_n clamp clkr 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamp_p clamp clkr vload vload sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cclamp clamp 0 12f $ two 4u clamp gates
.endif
.ends slice_switches

* Fifteen slices
xslice00 clkr clke vload slice_switches
xslice01 clkr clke vload slice_switches
xslice02 clkr clke vload slice_switches
xslice03 clkr clke vload slice_switches
xslice04 clkr clke vload slice_switches
xslice05 clkr clke vload slice_switches
xslice06 clkr clke vload slice_switches
xslice07 clkr clke vload slice_switches
xslice08 clkr clke vload slice_switches
xslice09 clkr clke vload slice_switches
xslice10 clkr clke vload slice_switches
xslice11 clkr clke vload slice_switches
xslice12 clkr clke vload slice_switches
xslice13 clkr clke vload slice_switches
xslice14 clkr clke vload slice_switches

* Wire estimates, the phase lines run along all fifteen slices and the encoder sits beside the driver
cwire_clkr clkr 0 100f
cwire_clke clke 0 100f
cwire_clk_reg clk_reg 0 20f

* Encoder register clock pins
xregister0 q0 qn0 clk_reg 0 vload vload 0 sg13g2_dfrbp_1
xregister1 q1 qn1 clk_reg 0 vload vload 0 sg13g2_dfrbp_1
xregister2 q2 qn2 clk_reg 0 vload vload 0 sg13g2_dfrbp_1
xregister3 q3 qn3 clk_reg 0 vload vload 0 sg13g2_dfrbp_1

.control
save clk clkr clke clk_reg vdd vsupply#branch @n.xdriver.xclke_p.nsg13_lv_pmos[ids] @n.xdriver.xclkr_p.nsg13_lv_pmos[ids]
tran 1p 22n

* Measure the third rising edge of clk (11 ns) and the falling edge after it
let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply

* Edges, 10 to 90 %
meas tran clke_rise_start_s when v(clke)=low rise=1 td=10.9n
meas tran clke_rise_end_s when v(clke)=high rise=1 td=10.9n
meas tran clke_fall_start_s when v(clke)=high fall=1 td=10.9n
meas tran clke_fall_end_s when v(clke)=low fall=1 td=10.9n
meas tran clkr_rise_start_s when v(clkr)=low rise=1 td=10.9n
meas tran clkr_rise_end_s when v(clkr)=high rise=1 td=10.9n
meas tran clkr_fall_start_s when v(clkr)=high fall=1 td=10.9n
meas tran clkr_fall_end_s when v(clkr)=low fall=1 td=10.9n

* Switch thresholds: a reset switch is off with clkr above vdd - 0.4 V, an evaluate switch is on with clke above 0.4 V.
* 0.4 V is the constant-current threshold (100 nA W/L) of a 0.13 um device at ff and 0 C, the lowest of the four corners,
* so the same levels are kept at every corner and err toward less margin.
let evaluate_on = 0.4
let reset_off = supply - 0.4
meas tran reset_off_rise_s when v(clkr)=reset_off rise=1 td=10.9n
meas tran evaluate_on_rise_s when v(clke)=evaluate_on rise=1 td=10.9n
meas tran evaluate_on_fall_s when v(clke)=evaluate_on fall=1 td=10.9n
meas tran reset_off_fall_s when v(clkr)=reset_off fall=1 td=10.9n

* Delays from the clk pin
meas tran clk_rise_s when v(clk)=half rise=1 td=10.9n
meas tran clk_fall_s when v(clk)=half fall=1 td=10.9n
meas tran clke_rise_s when v(clke)=half rise=1 td=10.9n
meas tran clk_reg_rise_s when v(clk_reg)=half rise=1 td=10.9n

* Charge from vdd through each output pMOS over one whole period from 10.9 ns.
* The line's charge comes from the supply on the rising edge, and the crowbar current of both edges is inside the window.
let clke_supply_current = @n.xdriver.xclke_p.nsg13_lv_pmos[ids]
let clkr_supply_current = @n.xdriver.xclkr_p.nsg13_lv_pmos[ids]
meas tran clke_charge_c integ clke_supply_current from=10.9n to=15.9n
meas tran clkr_charge_c integ clkr_supply_current from=10.9n to=15.9n

* Driver supply power over three whole periods
meas tran supply_current_a avg vsupply#branch from=6n to=21n

let edge_clke_ps = max(clke_rise_end_s - clke_rise_start_s, clke_fall_end_s - clke_fall_start_s) * 1e12
let edge_clkr_ps = max(clkr_rise_end_s - clkr_rise_start_s, clkr_fall_end_s - clkr_fall_start_s) * 1e12
let nonoverlap_rise_ps = (evaluate_on_rise_s - reset_off_rise_s) * 1e12
let nonoverlap_fall_ps = (reset_off_fall_s - evaluate_on_fall_s) * 1e12
let clk_to_clke_ps = (clke_rise_s - clk_rise_s) * 1e12
let clk_reg_delay_ps = (clk_reg_rise_s - clk_fall_s) * 1e12
let charge_clke_fc = clke_charge_c * 1e15
let charge_clkr_fc = clkr_charge_c * 1e15
let power_uw = -supply_current_a * supply * 1e6
print edge_clke_ps edge_clkr_ps nonoverlap_rise_ps nonoverlap_fall_ps clk_to_clke_ps clk_reg_delay_ps
print charge_clke_fc charge_clkr_fc power_uw
.endc

.end
