* Slice 3 threshold in reset

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include cells/slice.spice
.option method=gear reltol=1e-4 rshunt=1e12

vsupply vdd 0 {vdd}

* References and the differential input, each through the fixture's 200 ohm
vrefp_source refp 0 0.925
vrefn_source refn 0 0.575
rrefp refp vrefp 200
rrefn refn vrefn 200
vcommon common 0 0.75
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
rinp inp vinp 200
rinn inn vinn 200

* Clock phases held in reset: equalizer and pull-ups on, header and detector feet off
vrst rst 0 {vdd}
vrstb rstb 0 0
vpub pub 0 0
vhdr hdr 0 0
vhdrb hdrb 0 {vdd}

* Pull-up bias from the bias cell's diode at 1/3.5 of the 100 uA reset current
xdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=13.36u
ibias vbp 0 28.6u

* Slice 3: side A has 3 reference units on vrefn, side B the opposite, trim code 0
xs vinp vinn vrefp vrefn
+ vrefn vrefn vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+ vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ 0 0 0 0 0 0 rst rstb pub hdr hdrb vbp above below vdd 0 slice

.control
save diff xs.outa xs.outb
dc vdiff -0.4 0.4 0.5m

* The equalizer carries no current where outa and outb meet
meas dc threshold_v find v(diff) when v(xs.outa)=v(xs.outb)
let threshold_mv = threshold_v * 1000
let error_mv = abs(threshold_mv + 200)
print threshold_mv error_mv
.endc

.end
