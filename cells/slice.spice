* Comparator slice

.subckt slice vinp vinn vrefp vrefn ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13
+ trim0 trim1 trim2 trim3 trim4 trim5 clkr clke above below vdd vss

* Input units, side A
xia0 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ W/L sets Vd with the latch, long for low Vt, 7 mV sigma
xia1 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia2 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia3 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia4 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia5 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia6 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia7 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia8 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia9 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia10 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia11 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia12 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia13 da vinp vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Input units, side B
xib0 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib1 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib2 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib3 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib4 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib5 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib6 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib7 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib8 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib9 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib10 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib11 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib12 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib13 db vinn vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Reference units, gates strapped at the top level
xra0 da ga0 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same unit as the input pair
xra1 da ga1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra2 da ga2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra3 da ga3 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra4 da ga4 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra5 da ga5 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra6 da ga6 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra7 da ga7 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra8 da ga8 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra9 da ga9 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra10 da ga10 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra11 da ga11 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra12 da ga12 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra13 da ga13 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb0 db gb0 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb1 db gb1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb2 db gb2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb3 db gb3 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb4 db gb4 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb5 db gb5 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb6 db gb6 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb7 db gb7 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb8 db gb8 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb9 db gb9 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb10 db gb10 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb11 db gb11 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb12 db gb12 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb13 db gb13 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Trim fingers, gates on the reference lines, 2^b copies of the LSB finger
xfp0 fp0 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ length set by the simulated step, about 2 mV
xfn0 fn0 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfp1 fp1 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn1 fn1 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfp2 fp2 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn2 fn2 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfp3 fp3 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn3 fn3 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfp4 fp4 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfn4 fn4 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfp5 fp5 vrefp vss vss sg13_lv_nmos w=0.15u l=6.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ m copies draw as one device of m times the area
xfn5 fn5 vrefn vss vss sg13_lv_nmos w=0.15u l=6.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Steering switches, one pair with each finger copy
xsna0 da trim0 fn0 vss sg13_lv_nmos w=0.15u l=0.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 14 kohm keeps the finger's channel charge off da during a decision
xsnb0 db trim0_n fn0 vss sg13_lv_nmos w=0.15u l=0.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa0 da trim0_n fp0 vss sg13_lv_nmos w=0.15u l=0.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb0 db trim0 fp0 vss sg13_lv_nmos w=0.15u l=0.5u m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna1 da trim1 fn1 vss sg13_lv_nmos w=0.15u l=0.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb1 db trim1_n fn1 vss sg13_lv_nmos w=0.15u l=0.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa1 da trim1_n fp1 vss sg13_lv_nmos w=0.15u l=0.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb1 db trim1 fp1 vss sg13_lv_nmos w=0.15u l=0.5u m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna2 da trim2 fn2 vss sg13_lv_nmos w=0.15u l=0.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb2 db trim2_n fn2 vss sg13_lv_nmos w=0.15u l=0.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa2 da trim2_n fp2 vss sg13_lv_nmos w=0.15u l=0.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb2 db trim2 fp2 vss sg13_lv_nmos w=0.15u l=0.5u m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna3 da trim3 fn3 vss sg13_lv_nmos w=0.15u l=0.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb3 db trim3_n fn3 vss sg13_lv_nmos w=0.15u l=0.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa3 da trim3_n fp3 vss sg13_lv_nmos w=0.15u l=0.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb3 db trim3 fp3 vss sg13_lv_nmos w=0.15u l=0.5u m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna4 da trim4 fn4 vss sg13_lv_nmos w=0.15u l=0.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb4 db trim4_n fn4 vss sg13_lv_nmos w=0.15u l=0.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa4 da trim4_n fp4 vss sg13_lv_nmos w=0.15u l=0.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb4 db trim4 fp4 vss sg13_lv_nmos w=0.15u l=0.5u m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna5 da trim5_n fn5 vss sg13_lv_nmos w=0.15u l=0.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb5 db trim5 fn5 vss sg13_lv_nmos w=0.15u l=0.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa5 da trim5 fp5 vss sg13_lv_nmos w=0.15u l=0.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb5 db trim5_n fp5 vss sg13_lv_nmos w=0.15u l=0.5u m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Trim bit inverters
xtn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtn4 trim4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp4 trim4_n trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtn5 trim5_n trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp5 trim5_n trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Latch nMOS, sources on the bank drains
xna xa outb da vss sg13_lv_nmos w=12u l=0.3u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ Vd near 0.1 V at the trip point, gate load sets the power
xnb xb outa db vss sg13_lv_nmos w=12u l=0.3u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Latch pMOS
xpa outa outb vdd vdd sg13_lv_pmos w=5u l=0.25u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ raises the trip point, and so Vd
xpb outb outa vdd vdd sg13_lv_pmos w=5u l=0.25u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Evaluate switches
xea outa clke xa vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 30 mV drop at the trip point
xeb outb clke xb vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Reset switches
xsa outa clkr vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ precharge well inside 1.67 ns
xsb outb clkr vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsq outa clkr outb vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equalizer, removes the last winner's head start

* Bank drain clamps, on while the slice resets
xca da clamp vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ empties da and the finger ends each reset, which cut the memory of the last decision from 31 mV to about 1.5 mV
xcb db clamp vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcn clamp clkr vss vss sg13_lv_nmos w=1u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp clamp clkr vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one gate delay, well inside the non-overlap

* Output inverters, identical so the SR latch loads both sides alike
xoan above outa vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoap above outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xobn below outb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xobp below outb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Wire estimates
cwda da vss 6f $ bank drain bus, about 50 um
cwdb db vss 6f
cwoa outa vss 2f
cwob outb vss 2f

.ends slice
