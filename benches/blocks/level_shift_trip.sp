level shift vddd trip points
.include header.spice
.include ../../spice/level_shift.spice
.include ../../spice/vddd_detect.spice

* SUPPLIES AND INPUT
* vddd rises to 1.4 V over 1 ms and falls back over 1 ms while in follows it, so out shows
* where the detector releases and forces the default. The ramp is slow enough for the
* detector's sense node, which moves on a few tens of nA.
vsup vdd 0 {vdd}
vlogic vddd 0 pwl(0 0 100u 0 1.1m 1.4 2.1m 0)
rin vddd in 1k

xdetect force vddd vdd 0 vddd_detect
xw_force force 0 cparasitic c=150f
xdut in out outb force vddd vdd 0 level_shift
xloadt tap out tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadb tap outb tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
vtap tap 0 1.2

.options method=gear reltol=1e-4
.csparam supply_half={vdd / 2}

.control
tran 200n 2.1m
meas tran m_release when v(out)=supply_half rise=1
meas tran m_force when v(out)=supply_half fall=1
let trip_rise_v = (m_release - 100u) * 1.4 / 1m
let trip_fall_v = (2.1m - m_force) * 1.4 / 1m
let hysteresis_v = trip_rise_v - trip_fall_v
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_v = $&hysteresis_v"
.endc
.end
