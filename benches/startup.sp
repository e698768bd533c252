startup: settling from a 10 us supply ramp, with vddd late, vddd absent and an adverse offset
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp

* A pair away from the default, so that the late and absent cases show the shifters' default.
.param r0code=136 tapcode=1000
.param ramp=1 tlate=0 vddd_on=1 offset=0
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vlog vddd 0 pwl(0 {vddd*vddd_on*(1-ramp)} {tlate+1n} {vddd*vddd_on*(1-ramp)} {tlate+10u} {vddd*vddd_on})
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 pg pg tapi tap lawseg_split
xload vref vdd 0 vref_load

* ADVERSE OFFSET
* The op-amp offset and the leg and R1/R2 mismatch at 3 sigma, lumped as 8 mV that makes the tap look
* higher than node A, which turns the mirror down in the state where Q1 and Q2 are off.
voff tapi tap dc {offset}

.nodeset v(xdut.a)=0.65 v(xdut.e2)=0.6
.control
save v(vref) @q.xdut.xstart.xqs.qnpn13g2[ib]

* FINAL VALUES FROM DC, WITH Q1 AND Q2 CONDUCTING
alterparam ramp=0
reset
op
let final = v(vref)
set final = $&final
let final_absent_dummy = 0

* VDD AND VDDD TOGETHER
alterparam ramp=1
reset
tran 50n 120u
let err = abs(v(vref) - $final)/$final
meas tran last_out when err=1e-3 cross=last
meas tran end_err find err at=120u
let settle_us = last_out*1e6
if end_err > 1e-3
  let settle_us = 1000
end
meas tran leak_a find @q.xdut.xstart.xqs.qnpn13g2[ib] at=120u
let leak_na = leak_a*1e9
print settle_us leak_na
.endc
.end
