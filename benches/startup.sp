startup: settling from a 10 us ramp of vdd and vddd together
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp

* A pair away from the default, so that the shifters' default would show as an error.
.param r0code=136 tapcode=1000
.param ramp=1
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vlog vddd 0 pwl(0 {vddd*(1-ramp)} 10u {vddd})
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 lawseg
xload vref vdd 0 vref_load

* reltol 1e-4: the default sets the time-step error near the 1.2 mV settling band; tighter broke the op.
.options reltol=1e-4
.nodeset v(xdut.xbody.a)=0.65 v(xdut.xbody.e2)=0.6
.control
save v(vref) @q.xdut.xbody.xstart.xqs.qnpn13g2[ib]

* FINAL VALUE FROM DC
* The supplies are steady here, and the nodeset starts Q1 and Q2 conducting, so this is the
* working state at the same codes, found independently of the start-up circuit.
alterparam ramp=0
reset
op
let final_v = v(vref)
print final_v
set final = $&final_v

* RAMP
* From zero with uic, which is the state of a ramp from zero, and no cold operating point is needed.
alterparam ramp=1
reset
* reset drops the save list, and without it the sense unit's base current is no vector.
save v(vref) @q.xdut.xbody.xstart.xqs.qnpn13g2[ib]
* Steps up to 0.5 us: without a maximum step ngspice takes none longer than the 50 ns print
* step, 2,400 points of a 120 us ramp, about half of the run where vref rests.
tran 50n 120u 0 500n uic
let end_us = time[length(time)-1]*1e6
let err = abs(v(vref) - $final)/$final
let outside = err gt 1e-3
* The figure is the first time point after the last one outside the band, so it is never earlier
* than the crossing; steps reach 0.5 us once vref has settled.
let last_outside = vecmax(time*outside)
let later = time gt last_outside
let settle_us = vecmin(time + (1 - later))*1e6
let end_v = v(vref)[length(time)-1]
let base_a = @q.xdut.xbody.xstart.xqs.qnpn13g2[ib]
let leak_na = base_a[length(base_a)-1]*1e9

* A final value outside the untrimmed range is no working state (about 0.67 V with Q1 and Q2 off).
if $final lt 1.15 or $final gt 1.25
  echo "startup: the DC solution is not the working state"
  let settle_us = 1000
end

* A ramp that stopped early still leaves its vectors, and its last time outside the band would
* read as a settling time, so it prints no figure.
if end_us lt 119.999
  echo "startup: the ramp stopped at $&end_us us, before its end at 120 us"
else
  print settle_us end_v leak_na
end
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads)"
.endc
.end
