startup_offset: settling from a 10 us supply ramp with the core's offset forced the adverse way
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp

.param r0code=136 tapcode=1000
.param ramp=1 offset=8m
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vlog vddd 0 pwl(0 {vddd*(1-ramp)} 10u {vddd})
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 pg pg tapi tap lawseg_split
xload vref vdd 0 vref_load

* ADVERSE OFFSET
* The op-amp offset, a leg B 1 % stronger than leg A and the R1/R2 mismatch, all at 3 sigma, are
* lumped as 8 mV that makes the tap look higher than node A. In the state with Q1 and Q2 off this
* turns the mirror down, so Q2 must draw about 80 nA before the loop can pull itself up.
voff tapi tap dc {offset}

* reltol 1e-4: the default sets the time-step error near the 1.2 mV settling band; tighter broke the op.
.options reltol=1e-4
.param node_a=0.65 node_e2=0.6
.nodeset v(xdut.a)={node_a} v(xdut.e2)={node_e2}
.control
save v(vref) @q.xdut.xstart.xqs.qnpn13g2[ib]

* FINAL VALUE FROM DC, SAME OFFSET
* The node sets follow VBE at -1.4 mV/K from their 27 C values. At ff, 3.6 V and -40 C the
* fixed 27 C values lay 100 mV below the working point, and the operating point failed.
let node_a_v = 0.65 - 1.4m*($temp - 27)
let node_e2_v = 0.6 - 1.4m*($temp - 27)
alterparam node_a = $&node_a_v
alterparam node_e2 = $&node_e2_v
alterparam ramp=0
reset
op
let final_v = v(vref)
print final_v
set final = $&final_v

* RAMP
alterparam ramp=1
reset
* reset drops the save list, so the deck names again the only vector that it reads.
save v(vref)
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
* The 8 mV moves the working point by about 90 mV (op-amp offset gain about 11), while the state
* with Q1 and Q2 off gives about 0.67 V.
if $final lt 1.05 or $final gt 1.35
  echo "startup_offset: the DC solution is not the working state"
  let settle_us = 1000
end
* A ramp that stopped early prints no figure, as in the startup bench.
if end_us lt 119.999
  echo "startup_offset: the ramp stopped at $&end_us us, before its end at 120 us"
else
  print settle_us end_v
end
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads), 8 mV at the op-amp input"
.endc
.end
