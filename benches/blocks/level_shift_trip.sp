level shift vddd trip points
.include header.spice
.include ../../spice/level_shift.spice

* SUPPLIES AND INPUT
* vddd rises to 1.4 V and falls back in 200 us while in follows it, so out shows
* where the detector releases and forces the default.
vsup vdd 0 {vdd}
vlogic vddd 0 pwl(0 0 100u 1.4 200u 0)
rin vddd in 1k

xdut in out outb vddd vdd 0 level_shift
xloadt tap out tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadb tap outb tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
vtap tap 0 1.2

.options method=gear reltol=1e-4
.csparam supply_half={vdd / 2}

.control
tran 20n 200u
meas tran m_release when v(out)=supply_half rise=1
meas tran m_force when v(out)=supply_half fall=1
let trip_rise_v = m_release * 1.4 / 100u
let trip_fall_v = (200u - m_force) * 1.4 / 100u
let hysteresis_v = trip_rise_v - trip_fall_v
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_v = $&hysteresis_v"
.endc
.end
