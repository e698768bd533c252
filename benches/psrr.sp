psrr: supply rejection from vdd to vref, and the output resistance
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp
.param r0code=128 tapcode=1024
vsup vdd 0 dc {vdd} ac 1
vlog vddd 0 dc {vddd}
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 lawseg
xload vref vdd 0 vref_load
iout 0 vref dc 0 ac 0
.nodeset v(xdut.xbody.a)=0.65 v(xdut.xbody.e2)=0.6
* Default tolerances: with KLU the tighter ones broke the op, and psrr_dc, psrr_10k and rout
* did not move in any printed digit between the two.
.control
save v(vref)
op
print v(vref)
ac dec 10 1 1meg
meas ac gain_dc_db find vdb(vref) at=1
meas ac gain_10k_db find vdb(vref) at=10k
let psrr_dc_db = -gain_dc_db
let psrr_10k_db = -gain_10k_db
print psrr_dc_db psrr_10k_db
alter vsup ac=0
alter iout ac=1
ac dec 10 1 1meg
meas ac rout_ohm find vm(vref) at=1
let rout_kohm = rout_ohm/1000
print rout_kohm
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads)"
.endc
.end
