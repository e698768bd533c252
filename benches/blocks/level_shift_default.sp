level shift default without vddd
.include header.spice
.include ../../spice/level_shift.spice
.include ../../spice/vddd_detect.spice

* SUPPLIES
* Every node starts at 0 V (uic), which is the true state before the ramp and spares
* an operating point with no supply.
* vdd ramps from 0 to 3.3 V in 10 us. One cell sees vddd held at 0 V, the other a
* vddd that floats on 1 Gohm.
vsup vdd 0 pwl(0 0 1u 0 11u 3.3)
vlogic held 0 0
rfloat float 0 1g
vin drive 0 0
rin drive in 1k

xdetect_held force_held held vdd 0 vddd_detect
xdetect_float force_float float vdd 0 vddd_detect
xw_force_held force_held 0 cparasitic c=150f
xw_force_float force_float 0 cparasitic c=150f
xheld in out_held outb_held force_held held vdd 0 level_shift
xfloat in out_float outb_float force_float float vdd 0 level_shift

* LOADS
xloadth tap out_held tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadbh tap outb_held tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadtf tap out_float tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
xloadbf tap outb_float tap 0 sg13_hv_nmos w=0.5u l=0.45u m=2048
rtap tap 0 100k

.options method=gear reltol=1e-4

.control
tran 10n 40u uic

* OUT DURING AND AFTER THE RAMP
meas tran m_held_max max v(out_held) from=0 to=40u
meas tran m_float_max max v(out_float) from=0 to=40u
let out_max_v = m_held_max
if m_float_max > out_max_v
  let out_max_v = m_float_max
end
echo "default_out_max_v = $&out_max_v"

* OUTB AFTER THE RAMP
meas tran m_held_min min v(outb_held) from=11u to=40u
meas tran m_float_min min v(outb_float) from=11u to=40u
let outb_min_v = m_held_min
if m_float_min < outb_min_v
  let outb_min_v = m_float_min
end
echo "default_outb_min_v = $&outb_min_v"

* FLOATING VDDD
meas tran m_float_peak max v(float) from=0 to=40u
echo "float_vddd_max_v = $&m_float_peak"
.endc
.end
