startup_vddd: start-up with vddd 50 us late and with vddd absent
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp

* A pair away from the default, so that the shifters' default shows while vddd is missing.
.param r0code=136 tapcode=1000
.param ramp=1 tlate=50u vddd_on=1
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vlog vddd 0 pwl(0 {vddd*vddd_on*(1-ramp)} {tlate+1n} {vddd*vddd_on*(1-ramp)} {tlate+10u} {vddd*vddd_on})
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 lawseg
xload vref vdd 0 vref_load

* reltol 1e-4: the default sets the time-step error near the 1.2 mV settling band; tighter broke the op.
.options reltol=1e-4
.nodeset v(xdut.xbody.a)=0.65 v(xdut.xbody.e2)=0.6
.control
save v(vref)

* FINAL VALUES FROM DC
* The programmed pair for the late ramp, and the default pair (128, 1024) for the absent case. The
* default pair's value is taken with vddd present and the pair driven, so a shifter that mismatch
* decides shows as an error.
alterparam ramp=0
reset
op
let final_v = v(vref)
print final_v
set final = $&final_v
alterparam r0code=128
alterparam tapcode=1024
reset
op
let absent_final_v = v(vref)
print absent_final_v
set absent_final = $&absent_final_v

* WORKING STATE AND PAIR
* Both must be working states, and the pairs must lie well over the 1.2 mV settling band apart, so
* that a ramp that kept the wrong pair cannot settle into the band.
let pair_gap_mv = abs($final - $absent_final)*1000
set pair_gap = $&pair_gap_mv
print pair_gap_mv
if $final lt 1.15 or $final gt 1.25 or $absent_final lt 1.15 or $absent_final gt 1.25
  echo "startup_vddd: a DC solution is not the working state"
  quit
end
if $pair_gap lt 3.6
  echo "startup_vddd: the two pairs are too close to tell apart"
  quit
end

* VDDD 50 US LATE
alterparam r0code=136
alterparam tapcode=1000
alterparam ramp=1
reset
* reset drops the save list, so the deck names again the only vector that it reads.
save v(vref)
* Steps up to 0.5 us: without a maximum step ngspice takes none longer than the 50 ns print
* step, 3,400 points of this 170 us ramp, most of them where vref rests.
tran 50n 170u 0 500n uic
let end_us = time[length(time)-1]*1e6
let err = abs(v(vref) - $final)/$final
let outside = err gt 1e-3
* The figure is the first time point after the last one outside the band, so it is never earlier
* than the crossing; steps reach 0.5 us once vref has settled.
let last_outside = vecmax(time*outside)
let later = time gt last_outside
let settle_late_us = vecmin(time + (1 - later))*1e6
let end_late_v = v(vref)[length(time)-1]
* A ramp that stopped early prints no figure, as in the startup bench.
if end_us lt 169.999
  echo "startup_vddd: the late-vddd ramp stopped at $&end_us us, before its end at 170 us"
else
  print settle_late_us end_late_v
end

* VDDD ABSENT
* The codes must rest at the default pair.
alterparam vddd_on=0
reset
save v(vref)
* Steps up to 0.5 us: without a maximum step ngspice takes none longer than the 50 ns print
* step, 2,400 points of a 120 us ramp, about half of the run where vref rests.
tran 50n 120u 0 500n uic
let end_us = time[length(time)-1]*1e6
let err = abs(v(vref) - $absent_final)/$absent_final
let outside = err gt 1e-3
* The figure is the first time point after the last one outside the band, so it is never earlier
* than the crossing; steps reach 0.5 us once vref has settled.
let last_outside = vecmax(time*outside)
let later = time gt last_outside
let settle_absent_us = vecmin(time + (1 - later))*1e6
let end_absent_v = v(vref)[length(time)-1]
if end_us lt 119.999
  echo "startup_vddd: the vddd-absent ramp stopped at $&end_us us, before its end at 120 us"
else
  print settle_absent_us end_absent_v
end
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads)"
.endc
.end
