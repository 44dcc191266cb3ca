* Comparator slice

* Trim finger chains, 2^k fingers in series so that every bit weight is an exact ratio of one geometry
.subckt slice_chain1 top gate bottom body
xf top gate bottom body sg13_lv_nmos w=0.15u l=0.94u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ bit 5 alone, 0.042 x 32 of a unit's conductance
.ends slice_chain1

.subckt slice_chain2 top gate bottom body
x1 top gate middle body slice_chain1
x2 middle gate bottom body slice_chain1
.ends slice_chain2

.subckt slice_chain4 top gate bottom body
x1 top gate middle body slice_chain2
x2 middle gate bottom body slice_chain2
.ends slice_chain4

.subckt slice_chain8 top gate bottom body
x1 top gate middle body slice_chain4
x2 middle gate bottom body slice_chain4
.ends slice_chain8

.subckt slice_chain16 top gate bottom body
x1 top gate middle body slice_chain8
x2 middle gate bottom body slice_chain8
.ends slice_chain16

.subckt slice_chain32 top gate bottom body
x1 top gate middle body slice_chain16
x2 middle gate bottom body slice_chain16
.ends slice_chain32

* Reset current source with its switch
.subckt slice_pullup out pub vbp vdd
xsource drain vbp vdd vdd sg13_lv_pmos w=42u l=1u ng=6 ad=7.98p as=10.08p pd=44.28u ps=44.88u $ 3.5 times the bias diode, long and wide for saturation at 1.08 V and a small mismatch
xswitch out pub drain vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.1 V drop at the reset current
.ends slice_pullup

.subckt slice vinp vinn vrefp vrefn ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13
+ trim0 trim1 trim2 trim3 trim4 trim5 rst rstb pub hdr hdrb vbp above below vdd vss

* Input units, side A
xia0 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ W/L 0.12 keeps the LSB chain at 30 um, 0.75 um2 keeps the input load near 0.2 pF a slice
xia1 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia2 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia3 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia4 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia5 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia6 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia7 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia8 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia9 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia10 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia11 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia12 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xia13 da vinp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Input units, side B
xib0 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib1 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib2 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib3 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib4 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib5 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib6 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib7 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib8 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib9 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib10 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib11 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib12 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib13 db vinn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Reference units, gates strapped at the top level
xra0 da ga0 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same unit as the input pair
xra1 da ga1 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra2 da ga2 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra3 da ga3 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra4 da ga4 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra5 da ga5 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra6 da ga6 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra7 da ga7 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra8 da ga8 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra9 da ga9 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra10 da ga10 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra11 da ga11 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra12 da ga12 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xra13 da ga13 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb0 db gb0 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb1 db gb1 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb2 db gb2 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb3 db gb3 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb4 db gb4 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb5 db gb5 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb6 db gb6 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb7 db gb7 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb8 db gb8 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb9 db gb9 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb10 db gb10 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb11 db gb11 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb12 db gb12 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrb13 db gb13 vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Trim groups, gates on the reference lines
xfp0 fp0 vrefp vss vss slice_chain32
xfn0 fn0 vrefn vss vss slice_chain32
xfp1 fp1 vrefp vss vss slice_chain16
xfn1 fn1 vrefn vss vss slice_chain16
xfp2 fp2 vrefp vss vss slice_chain8
xfn2 fn2 vrefn vss vss slice_chain8
xfp3 fp3 vrefp vss vss slice_chain4
xfn3 fn3 vrefn vss vss slice_chain4
xfp4 fp4 vrefp vss vss slice_chain2
xfn4 fn4 vrefn vss vss slice_chain2
xfp5 fp5 vrefp vss vss slice_chain1
xfn5 fn5 vrefn vss vss slice_chain1

* Steering switches, resistance scaled with the group so that the weights stay binary
xsna0 da trim0 fn0 vss sg13_lv_nmos w=0.15u l=1.04u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one sixteenth of the bit-4 switch
xsnb0 db trim0_n fn0 vss sg13_lv_nmos w=0.15u l=1.04u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa0 da trim0_n fp0 vss sg13_lv_nmos w=0.15u l=1.04u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb0 db trim0 fp0 vss sg13_lv_nmos w=0.15u l=1.04u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna1 da trim1 fn1 vss sg13_lv_nmos w=0.15u l=0.52u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb1 db trim1_n fn1 vss sg13_lv_nmos w=0.15u l=0.52u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa1 da trim1_n fp1 vss sg13_lv_nmos w=0.15u l=0.52u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb1 db trim1 fp1 vss sg13_lv_nmos w=0.15u l=0.52u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna2 da trim2 fn2 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb2 db trim2_n fn2 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa2 da trim2_n fp2 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb2 db trim2 fp2 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna3 da trim3 fn3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsnb3 db trim3_n fn3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspa3 da trim3_n fp3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xspb3 db trim3 fp3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsna4 da trim4 fn4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 2 percent of its chain
xsnb4 db trim4_n fn4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xspa4 da trim4_n fp4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xspb4 db trim4 fp4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsna5 da trim5_n fn5 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sign bit, twice the bit-4 switch
xsnb5 db trim5 fn5 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xspa5 da trim5 fp5 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xspb5 db trim5_n fp5 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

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

* Bank drain tie, on from the detector phase until the reset, so both trim banks see the same drain whatever the decision
xtie da hdr db vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Latch nMOS, sources on the bank drains
xna outa outb da vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ refers to the input by about 2.5 at a 0.23 V bank drop, 5 um2 against speed
xnb outb outa db vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Latch pMOS, on a header that joins after the release
xpa outa outb top vdd sg13_lv_pmos w=10u l=0.2u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ raises the metastable level and so the latch current, 1.23 ns at ss_hot on the schematic; its mismatch refers by about 2.0 at tt
xpb outb outa top vdd sg13_lv_pmos w=10u l=0.2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xh top hdrb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=13.36u $ both pMOS at full current without limiting the regeneration

* Reset current, mirrored from the bias cell and cut at the release
xpua outa pub vbp vdd slice_pullup
xpub outb pub vbp vdd slice_pullup

* Equalizer
xen outa rst outb vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=1.52u ps=3.44u $ with the pMOS about 1 kohm at mid-supply; half this left the ss corners alternating (doc/failures/reset-memory-ss-hot.md)
xep outa rstb outb vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=1.52u ps=6.12u

* Output stage, fires on the output that rises
xdap xa outb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ trip about 0.15 V above the latch's metastable level
xdan xa outb xfa vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdaf xfa hdr vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ foot off in reset, where the outputs sit above the trip
xdar xa hdr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ restores the detector in reset, so its Miller load on outb never depends on the last decision
xian above xa vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xiap above xa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdbp xb outa vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdbn xb outa xfb vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdbf xfb hdr vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdbr xb hdr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xibn below xb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xibp below xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

.ends slice
