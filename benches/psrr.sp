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
save v(vref) v(xdut.xbody.xstart.qc)
op
let op_v = v(vref)
print op_v
set op_vref = $&op_v

* WORKING STATE
* An operating point with vref outside 1.15 to 1.25 V is no working state (about 0.67 V with Q1 and
* Q2 off), and its rejection says nothing, so the deck then prints no figure.
if $op_vref lt 1.15 or $op_vref gt 1.25
  echo "psrr: the operating point is not the working state"
  quit
end

* MIRROR HEADROOM
* Source-drain voltage above saturation in each mirror and cascode device of the core.
set devices = ( xma1 xma2 xmb1 xmb2 xmout1 xmout2 xmo1 xmo2 xmc1 )
set margins = ( )
foreach device $devices
  let margin_mv = (@n.xdut.xbody.xcore.{$device}.nsg13_hv_pmos[vds] - @n.xdut.xbody.xcore.{$device}.nsg13_hv_pmos[vdss])*1000
  echo "headroom_{$device}_mv = $&margin_mv"
  set margins = ( $margins $&margin_mv )
end
compose headroom values $margins
let mirror_headroom_mv = vecmin(headroom)
print mirror_headroom_mv

* NPN COLLECTOR-EMITTER VOLTAGE
* Q1 and Q2 are diodes, so only the start-up's sense unit can reach 1 V.
let sense_vce_v = v(xdut.xbody.xstart.qc)
print sense_vce_v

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
