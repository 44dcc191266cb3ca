* Reset current bias

.subckt bias vrefp vrefn vbp vdd vss

* Reference midpoint
xdivp vrefp vcm vss rhigh w=0.5u l=40u $ about 120 kohm each, 1.5 uA from the references
xdivn vcm vrefn vss rhigh w=0.5u l=40u

* Level shift, a unit-length device in saturation, so the replica drop tracks the unit overdrive
xshift vbp vcm replica vss sg13_lv_nmos w=8u l=2.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=9.36u $ sets the drop near 0.4 of the mean unit overdrive

* Replica bank, 8 of a side's 28 units with the mean gate of a slice at its threshold
xr0 replica vrefp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slice unit
xr1 replica vrefn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr2 replica vrefp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr3 replica vrefn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr4 replica vrefp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr5 replica vrefn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr6 replica vrefp vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xr7 replica vrefn vss vss sg13_lv_nmos w=0.3u l=2.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Mirror diode for the fifteen slices' pull-ups
xdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=13.36u $ 28/8 of it is one pull-up, wide for a low source-gate drop at 1.08 V

.ends bias
