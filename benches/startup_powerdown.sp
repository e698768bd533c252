startup_powerdown: restart after 20 us without vdd, with vref and the inner nodes still charged
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp

* The reset pair, as the controller presents it after a power-down.
.param r0code=128 tapcode=1024
.param down=5u back=26u
vsup vdd 0 pwl(0 {vdd} {down} {vdd} {down+1u} 0 {back} 0 {back+10u} {vdd})
vlog vddd 0 dc {vddd}
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 lawseg
xload vref vdd 0 vref_load

* reltol 1e-4: the default sets the time-step error near the 1.2 mV settling band.
.options reltol=1e-4
.param node_a=0.65 node_e2=0.6
.nodeset v(xdut.xbody.a)={node_a} v(xdut.xbody.e2)={node_e2}
.control

* WORKING STATE BEFORE THE POWER-DOWN
* The run starts from the operating point with Q1 and Q2 conducting, the state in which a ramp from
* zero ends, so it pays for no first start. The node sets follow VBE at -1.4 mV/K.
let node_a_v = 0.65 - 1.4m*($temp - 27)
let node_e2_v = 0.6 - 1.4m*($temp - 27)
alterparam node_a = $&node_a_v
alterparam node_e2 = $&node_e2_v
reset
save v(vref)

* POWER-DOWN AND RETURN
tran 50n 145u 0 500n
let end_us = time[length(time)-1]*1e6
let back_s = 26e-6
meas tran before_v find v(vref) at=5u

* SETTLING AFTER THE RETURN RAMP
* The figure counts from the start of the return ramp to the first time point after the last one
* outside 0.1 % of the level before the power-down, so it can only err late.
let err = abs(v(vref) - before_v)/before_v
let outside = (err gt 1e-3)*(time ge back_s)
let last_outside = vecmax(time*outside)
let later = time gt last_outside
let settle_us = (vecmin(time + (1 - later)) - back_s)*1e6
let end_v = v(vref)[length(time)-1]

if before_v lt 1.15 or before_v gt 1.25
  echo "startup_powerdown: the operating point before the power-down is not the working state"
  let settle_us = 1000
end
if last_outside ge time[length(time)-1]
  echo "startup_powerdown: vref is outside the band at the end of the run"
  let settle_us = 1000
end

* A run that stopped early still leaves its vectors, so it prints no figure.
if end_us lt 144.999
  echo "startup_powerdown: the run stopped at $&end_us us, before its end at 145 us"
else
  print settle_us before_v end_v
end
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads)"
.endc
.end
