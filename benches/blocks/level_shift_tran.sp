level shift transient
.include header.spice
.include ../../spice/level_shift.spice
.include ../../spice/vddd_detect.spice

* SUPPLIES AND INPUT
* The detector has its own vdd source, so that idd is the shifter's alone.
vsup vdd 0 {vdd}
vdetect vdd_detect 0 {vdd}
vlogic vddd 0 {vddd}
vin drive 0 pulse(0 {vddd} 200n 1n 1n 400n 1u)
rin drive in 1k

xdetect force vddd vdd_detect 0 vddd_detect
xw_force force 0 cparasitic c=150f
xdut in out outb force vddd vdd 0 level_shift

* LOAD OF 2048 TREE SWITCHES ON EACH OUTPUT
* The level 0 lines of the tap tree carry 1024 gates each, so this is twice the real load.
xloadt tap out tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadb tap outb tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
vtap tap 0 1.2

.options method=gear reltol=1e-4
.csparam logic_half={vddd / 2}
.csparam supply_half={vdd / 2}
.csparam supply_low={0.1 * vdd}
.csparam supply_high={0.9 * vdd}

.control
tran 0.1n 1u
meas tran m_out_rise trig v(in) val=logic_half rise=1 targ v(out) val=supply_half rise=1
meas tran m_out_fall trig v(in) val=logic_half fall=1 targ v(out) val=supply_half fall=1
meas tran m_outb_fall trig v(in) val=logic_half rise=1 targ v(outb) val=supply_half fall=1
meas tran m_outb_rise trig v(in) val=logic_half fall=1 targ v(outb) val=supply_half rise=1
meas tran m_out_tr trig v(out) val=supply_low rise=1 targ v(out) val=supply_high rise=1
meas tran m_out_tf trig v(out) val=supply_high fall=1 targ v(out) val=supply_low fall=1
meas tran m_outb_tr trig v(outb) val=supply_low rise=1 targ v(outb) val=supply_high rise=1
meas tran m_outb_tf trig v(outb) val=supply_high fall=1 targ v(outb) val=supply_low fall=1
meas tran m_out_high avg v(out) from=500n to=590n
meas tran m_out_low avg v(out) from=900n to=990n
meas tran m_outb_high avg v(outb) from=900n to=990n
meas tran m_outb_low avg v(outb) from=500n to=590n
meas tran m_idd_high avg i(vsup) from=500n to=590n
meas tran m_idd_low avg i(vsup) from=900n to=990n
meas tran m_iddd_high avg i(vlogic) from=500n to=590n
meas tran m_iddd_low avg i(vlogic) from=900n to=990n

* DELAYS AND EDGES INTO THE LOAD
let delay_out_rise_ns = m_out_rise * 1e9
let delay_out_fall_ns = m_out_fall * 1e9
let delay_outb_rise_ns = m_outb_rise * 1e9
let delay_outb_fall_ns = m_outb_fall * 1e9
let out_rise_ns = m_out_tr * 1e9
let out_fall_ns = m_out_tf * 1e9
let outb_rise_ns = m_outb_tr * 1e9
let outb_fall_ns = m_outb_tf * 1e9
echo "delay_out_rise_ns = $&delay_out_rise_ns"
echo "delay_out_fall_ns = $&delay_out_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"

* LEVELS
echo "out_high_v = $&m_out_high"
echo "out_low_v = $&m_out_low"
echo "outb_high_v = $&m_outb_high"
echo "outb_low_v = $&m_outb_low"

* STATIC CURRENT
let idd_na = -1e9 * m_idd_high
if -1e9 * m_idd_low > idd_na
  let idd_na = -1e9 * m_idd_low
end
let iddd_na = -1e9 * m_iddd_high
if -1e9 * m_iddd_low > iddd_na
  let iddd_na = -1e9 * m_iddd_low
end
echo "idd_static_na = $&idd_na"
echo "iddd_static_na = $&iddd_na"
.endc
.end
