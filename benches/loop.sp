loop: phase margin of the op-amp loop by Tian's probe at the op-amp output
.include ../spice/lawseg.spice
.include load.sp
.include drive.sp
.param r0code=128 tapcode=1024
vsup vdd 0 dc {vdd}
vlog vddd 0 dc {vddd}
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 amp_out pg tap tap lawseg_split
xload vref vdd 0 vref_load

* TIAN PROBE
vinj amp_out x dc 0 ac 0
iinj 0 x dc 0 ac 0
vret x pg dc 0

.nodeset v(xdut.a)=0.65 v(xdut.e2)=0.6
.control
save v(amp_out) v(x) i(vinj) i(vret) v(vref)
op
let op_v = v(vref)
print op_v
set op_vref = $&op_v

* WORKING STATE
* With vref outside 1.15 to 1.25 V the loop is not in its working state, and a phase margin there
* says nothing, so the deck then prints no figure.
if $op_vref lt 1.15 or $op_vref gt 1.25
  echo "loop: the operating point is not the working state"
  quit
end

alter vinj ac=1
ac dec 20 1 1g
let vd1 = v(amp_out)
let vx1 = v(x)
alter vinj ac=0
alter iinj ac=1
ac dec 20 1 1g
* Middlebrook's general result from the two injections. tv is the voltage returned at the driver over
* the voltage at the load side of the break; ti is the current into the driver over the current into
* the load, and i(vinj) flows from the driver into the break, hence its minus sign.
* tests/test_loop_formula.py runs these lines on a loop whose return ratio is written down.
let tv = -ac1.vd1/ac1.vx1
let ti = -i(vinj)/i(vret)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
let pm_deg = 180 + phase_ugf
set loop_gain = $&dc_gain_db

* A loop that has lost its gain (an amplifier stage out of saturation) can still show a margin.
if $loop_gain lt 60
  echo "loop: DC loop gain below 60 dB, not the working loop"
  quit
end
print pm_deg
echo "netlist: schematic (spice/lawseg.spice with estimated wire loads)"
.endc
.end
