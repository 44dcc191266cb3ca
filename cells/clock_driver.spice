* Clock phase driver

.subckt clock_driver clk clkr clke clk_reg vdd vss

* Delayed clock for the late edges
xdelay1_n clk_delay_b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ with delay2 sets the non-overlap, sized for 40 ps at ff_cold
xdelay1_p clk_delay_b clk vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the nMOS, balanced edges
xdelay2_n clk_delay clk_delay_b vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fanout about 4 into the NAND and NOR late inputs
xdelay2_p clk_delay clk_delay_b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Gate of the clke pMOS, NAND(clk, clk_delay)
xevaluate_up_late_n evaluate_up clk_delay evaluate_stack vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ late input next to the output, so the stack node is already low
xevaluate_up_clk_n evaluate_stack clk vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ stack of two 8u devices drives the 40u clke pMOS gate
xevaluate_up_clk_p evaluate_up clk vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ turns the clke pMOS off before its nMOS comes on, which keeps the crowbar charge small
xevaluate_up_late_p evaluate_up clk_delay vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the node high between the two rising edges

* Gate of the clke nMOS, inverse of clk
xevaluate_down_n evaluate_down clk vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ fanout about 2 into the 20u clke nMOS
xevaluate_down_p evaluate_down clk vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ starts the clke fall, sets the falling non-overlap

* Gate of the clkr pMOS, inverse of clk
xreset_up_n reset_up clk vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ early clkr rise, the non-overlap starts here
xreset_up_p reset_up clk vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Gate of the clkr nMOS, NOR(clk, clk_delay)
xreset_down_clk_n reset_down clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ turns the clkr nMOS off before its pMOS comes on
xreset_down_late_n reset_down clk_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the node low between the two falling edges
xreset_down_clk_p reset_stack clk vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ stack drives the 20u clkr nMOS gate
xreset_down_late_p reset_down clk_delay reset_stack vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ late input next to the output

* Evaluate phase output, 30 switch gates and the line
* The output devices are four fingers with shared drains, so their junction areas follow the kit's fingered layout.
xclke_p clke evaluate_up vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ rise near 100 ps at ss with about 0.5 pC on the line
xclke_n clke evaluate_down vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ half the pMOS width gives about the same edge

* Reset phase output, 30 switch gates and the line
* The non-overlap is a fixed delay and does not sense clkr, so clkr must rise well ahead of clk_delay even with a heavy line.
xclkr_p clkr reset_up vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u $ sized for the full slice load on clkr, reset switches, equalizer and clamp inverter
xclkr_n clkr reset_down vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same load, fall edge matched to the rise

* Register clock, inverse of clk
xregister1_n register1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the clk pin
xregister1_p register1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xregister2_n register2 register1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ taper by 2
xregister2_p register2 register1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xregister3_n clk_reg register2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four flip-flop clock pins and their wire
xregister3_p clk_reg register2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends clock_driver
