* Clock phase driver

.subckt clock_driver clk rst rstb pub hdr hdrb clk_reg vdd vss

* Inverted and short-delayed clock
xclkb_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclkb_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshort_n clk_short clk_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the second inputs of both equalizer gates
xshort_p clk_short clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Long-delayed clock, which holds the reset current off for the first part of the reset
xlong1_n long1 clk_b vss vss sg13_lv_nmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long stages, which hold the reset current off for the first part of the reset
xlong1_p long1 clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlong2_n long2 long1 vss vss sg13_lv_nmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlong2_p long2 long1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlong3_n long3 long2 vss vss sg13_lv_nmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xlong3_p long3 long2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlong4_n long_b long3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sharpens the edge for the NOR
xlong4_p long_b long3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlong5_n clk_long long_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlong5_p clk_long long_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Equalizer nMOS gates, NOR(clk, clk_short), falls one stage after the rising edge
xrst_n1 rst clk vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 15 gates of 2 um and the line, fast fall at the release
xrst_n2 rst clk_short vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds rst low between the two rising edges
xrst_p1 rst_stack clk vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrst_p2 rst clk_short rst_stack vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ rise waits for clk_short, after the header is off

* Equalizer pMOS gates, OR(clk, clk_short) from a small NOR of their own
xrnor_n1 reset_h clk vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xrnor_n2 reset_h clk_short vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrnor_p1 reset_stack clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrnor_p2 reset_h clk_short reset_stack vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrstb_n rstb reset_h vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrstb_p rstb reset_h vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=17.36u $ 15 gates of 4 um and the line, fast rise at the release

* Pull-up switch gates, OR(clk, clk_long), rise with rstb
xpnor_n1 pull_h clk vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpnor_n2 pull_h clk_long vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpnor_p1 pull_stack clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpnor_p2 pull_h clk_long pull_stack vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpub_n pub pull_h vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpub_p pub pull_h vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=17.36u $ 30 switch gates of 2 um and the line, leads the equalizer

* Header gates, inverse of clk, so the latch pMOS join at the release and leave first at the falling edge
xhdrb_n hdrb clk vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 15 header gates of 12 um and the line
xhdrb_p hdrb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=13.36u

* Detector feet, inverse of hdrb
xhdr_n hdr hdrb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhdr_p hdr hdrb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ the detector feet and restores and the bank-drain ties of fifteen slices, and the line

* Register clock, inverse of clk
xregister1_n register1 clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xregister1_p register1 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xregister2_n clk_reg register1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four flip-flop clock pins and their wire
xregister2_p clk_reg register1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Estimated wiring inside the driver, about 1 fF for each 5 um of local Metal1 and Metal2
cwclkb clk_b vss 2f $ to the short, long and register stages
cwshort clk_short vss 2f $ to both NOR gates
cwlong1 long1 vss 1f
cwlong2 long2 vss 1f
cwlong3 long3 vss 1f
cwlongb long_b vss 1f
cwlong clk_long vss 1.5f $ to the pull-up NOR
cwreseth reset_h vss 1.5f $ to the rstb stage
cwpullh pull_h vss 1.5f $ to the pub stage
cwregister1 register1 vss 1f
cwrststack rst_stack vss 0.5f
cwresetstack reset_stack vss 0.5f
cwpullstack pull_stack vss 0.5f

.ends clock_driver
