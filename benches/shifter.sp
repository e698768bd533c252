shifter: the nineteen code shifters and the vddd detector at the vddd crossing
.include ../spice/level_shift.spice
.include ../spice/vddd_detect.spice
.include drive.sp

* Far from the default pair (128, 1024), so that a bit left at its default shows.
.param r0code=136 tapcode=1000
.param vend=0 vgate=1

* DETECTOR TRIP
* vddd rises to 1.4 V over 1 ms and falls back over 1 ms, slow enough for the sense node, which
* moves on a few tens of nA.
vtrip trip_vdd 0 pwl(0 0 5u {vdd})
vtripl trip_vddd 0 pwl(0 0 100u 0 1.1m 1.4 2.1m 0)
xtrip trip_force trip_vddd trip_vdd 0 vddd_detect
xw_trip_force trip_force 0 cparasitic c=150f

* LATCH STRENGTH
* One latch side with its node held at vdd/2, the pull-down with vgate on its gate and the pmos
* off, then the pmos with full vdd on its gate and the pull-down off.
vhalf half_vdd 0 {vdd}
vhalfl half_gate 0 {vgate}
vnodepd node_pd 0 {vdd/2}
vnodepu node_pu 0 {vdd/2}
xpd node_pd half_vdd half_gate half_vdd 0 level_shift_half
xpu node_pu 0 0 half_vdd 0 level_shift_half

* SHIFTERS AS AT THE TOP LEVEL
* vdd is up after 5 us, and vddd then rises from zero to vend in 10 us.
vsup vdd 0 pwl(0 0 5u {vdd})
vlog vddd 0 pwl(0 0 10u 0 20u {vend})
xdetect force vddd vdd 0 vddd_detect
xls_r0 r0c0 rs0 rs0b force vddd vdd 0 level_shift
xls_r1 r0c1 rs1 rs1b force vddd vdd 0 level_shift
xls_r2 r0c2 rs2 rs2b force vddd vdd 0 level_shift
xls_r3 r0c3 rs3 rs3b force vddd vdd 0 level_shift
xls_r4 r0c4 rs4 rs4b force vddd vdd 0 level_shift
xls_r5 r0c5 rs5 rs5b force vddd vdd 0 level_shift
xls_r6 r0c6 rs6 rs6b force vddd vdd 0 level_shift
xls_r7 r0c7n rs7b rs7 force vddd vdd 0 level_shift
xls_t0 tc0 ts0 ts0b force vddd vdd 0 level_shift
xls_t1 tc1 ts1 ts1b force vddd vdd 0 level_shift
xls_t2 tc2 ts2 ts2b force vddd vdd 0 level_shift
xls_t3 tc3 ts3 ts3b force vddd vdd 0 level_shift
xls_t4 tc4 ts4 ts4b force vddd vdd 0 level_shift
xls_t5 tc5 ts5 ts5b force vddd vdd 0 level_shift
xls_t6 tc6 ts6 ts6b force vddd vdd 0 level_shift
xls_t7 tc7 ts7 ts7b force vddd vdd 0 level_shift
xls_t8 tc8 ts8 ts8b force vddd vdd 0 level_shift
xls_t9 tc9 ts9 ts9b force vddd vdd 0 level_shift
xls_t10 tc10n ts10b ts10 force vddd vdd 0 level_shift
xinv_rp r0c7n r0c7 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinv_rn r0c7n r0c7 0 0 sg13_lv_nmos w=0.3u l=0.13u
xinv_tp tc10n tc10 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinv_tn tc10n tc10 0 0 sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS OF THE TOP LEVEL
xw_force force 0 cparasitic c=150f
xw_rs0 rs0 0 cparasitic c=40f
xw_rs0b rs0b 0 cparasitic c=40f
xw_rs1 rs1 0 cparasitic c=40f
xw_rs1b rs1b 0 cparasitic c=40f
xw_rs2 rs2 0 cparasitic c=40f
xw_rs2b rs2b 0 cparasitic c=40f
xw_rs3 rs3 0 cparasitic c=40f
xw_rs3b rs3b 0 cparasitic c=40f
xw_rs4 rs4 0 cparasitic c=40f
xw_rs4b rs4b 0 cparasitic c=40f
xw_rs5 rs5 0 cparasitic c=40f
xw_rs5b rs5b 0 cparasitic c=40f
xw_rs6 rs6 0 cparasitic c=40f
xw_rs6b rs6b 0 cparasitic c=40f
xw_rs7 rs7 0 cparasitic c=40f
xw_rs7b rs7b 0 cparasitic c=40f
xw_ts0 ts0 0 cparasitic c=60f
xw_ts0b ts0b 0 cparasitic c=60f
xw_ts1 ts1 0 cparasitic c=60f
xw_ts1b ts1b 0 cparasitic c=60f
xw_ts2 ts2 0 cparasitic c=60f
xw_ts2b ts2b 0 cparasitic c=60f
xw_ts3 ts3 0 cparasitic c=60f
xw_ts3b ts3b 0 cparasitic c=60f
xw_ts4 ts4 0 cparasitic c=60f
xw_ts4b ts4b 0 cparasitic c=60f
xw_ts5 ts5 0 cparasitic c=60f
xw_ts5b ts5b 0 cparasitic c=60f
xw_ts6 ts6 0 cparasitic c=60f
xw_ts6b ts6b 0 cparasitic c=60f
xw_ts7 ts7 0 cparasitic c=60f
xw_ts7b ts7b 0 cparasitic c=60f
xw_ts8 ts8 0 cparasitic c=60f
xw_ts8b ts8b 0 cparasitic c=60f
xw_ts9 ts9 0 cparasitic c=60f
xw_ts9b ts9b 0 cparasitic c=60f
xw_ts10 ts10 0 cparasitic c=60f
xw_ts10b ts10b 0 cparasitic c=60f

* SWITCH GATES OF THE TREES
* Bit k of the R0 code drives 2^(7-k) switches on each line, bit k of the tap code 2^(10-k). The
* switch sources and drains sit near the core's node B and near vref.
vr0tree r0_tree 0 0.7
vtaptree tap_tree 0 1.2
xg_rs0 r0_tree rs0 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=128
xg_rs0b r0_tree rs0b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=128
xg_rs1 r0_tree rs1 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=64
xg_rs1b r0_tree rs1b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=64
xg_rs2 r0_tree rs2 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=32
xg_rs2b r0_tree rs2b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=32
xg_rs3 r0_tree rs3 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=16
xg_rs3b r0_tree rs3b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=16
xg_rs4 r0_tree rs4 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=8
xg_rs4b r0_tree rs4b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=8
xg_rs5 r0_tree rs5 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=4
xg_rs5b r0_tree rs5b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=4
xg_rs6 r0_tree rs6 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=2
xg_rs6b r0_tree rs6b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=2
xg_rs7 r0_tree rs7 r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1
xg_rs7b r0_tree rs7b r0_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1
xg_ts0 tap_tree ts0 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1024
xg_ts0b tap_tree ts0b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1024
xg_ts1 tap_tree ts1 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=512
xg_ts1b tap_tree ts1b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=512
xg_ts2 tap_tree ts2 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=256
xg_ts2b tap_tree ts2b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=256
xg_ts3 tap_tree ts3 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=128
xg_ts3b tap_tree ts3b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=128
xg_ts4 tap_tree ts4 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=64
xg_ts4b tap_tree ts4b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=64
xg_ts5 tap_tree ts5 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=32
xg_ts5b tap_tree ts5b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=32
xg_ts6 tap_tree ts6 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=16
xg_ts6b tap_tree ts6b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=16
xg_ts7 tap_tree ts7 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=8
xg_ts7b tap_tree ts7b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=8
xg_ts8 tap_tree ts8 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=4
xg_ts8b tap_tree ts8b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=4
xg_ts9 tap_tree ts9 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=2
xg_ts9b tap_tree ts9b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=2
xg_ts10 tap_tree ts10 tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1
xg_ts10b tap_tree ts10b tap_tree 0 sg13_hv_nmos w=0.5u l=0.45u m=1

.options reltol=1e-4
.csparam supply={vdd}
.csparam supply_half={vdd/2}
.csparam r0code_cs={r0code}
.csparam tapcode_cs={tapcode}

.control
save v(trip_force) i(vnodepd) i(vnodepu) v(force)
save v(rs0) v(rs1) v(rs2) v(rs3) v(rs4) v(rs5) v(rs6) v(rs7) v(ts0) v(ts1) v(ts2) v(ts3) v(ts4) v(ts5) v(ts6) v(ts7) v(ts8) v(ts9) v(ts10)
save v(rs0b) v(rs1b) v(rs2b) v(rs3b) v(rs4b) v(rs5b) v(rs6b) v(rs7b) v(ts0b) v(ts1b) v(ts2b) v(ts3b) v(ts4b) v(ts5b) v(ts6b) v(ts7b) v(ts8b) v(ts9b) v(ts10b)

* TRIP POINTS
tran 2u 2.1m uic
meas tran m_release when v(trip_force)=supply_half fall=last
meas tran m_force when v(trip_force)=supply_half rise=last
let trip_rise_v = (m_release - 100u) * 1.4 / 1m
let trip_fall_v = (2.1m - m_force) * 1.4 / 1m
let trip_hysteresis_v = trip_rise_v - trip_fall_v
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "trip_hysteresis_v = $&trip_hysteresis_v"
set trip = $&trip_rise_v
let hold = trip_rise_v + 0.01
set hold = $&hold

* LATCH STRENGTH AT THE RISING TRIP
alterparam vgate = $trip
reset
op
let latch_ratio_trip = -i(vnodepd) / i(vnodepu)
echo "latch_ratio_trip = $&latch_ratio_trip"

* READ BACK
* Each bit must sit above 0.9 vdd on one output and below 0.1 vdd on the other, at the level
* that the expected pair gives it. Three cases: vddd ramped to 1.08 V (read at 49 us), the default
* pair while vddd is absent (the same run at 9 us, when vdd has been up for 4 us and vddd is still
* at zero), and vddd held 10 mV above the rising trip (read at 49 us).
* ngspice's if compares numbers only, so the cases are numbered and named inside the loop.
foreach case 1 2 3
  if $case = 1
    set name = ramp
    alterparam vend = 1.08
    reset
    tran 100n 50u uic
  end
  if $case = 3
    set name = trip
    alterparam vend = $hold
    reset
    tran 100n 50u uic
  end
  set when = 49u
  let r0_want = r0code_cs
  let tap_want = tapcode_cs
  if $case = 2
    set name = absent
    set when = 9u
    let r0_want = 128
    let tap_want = 1024
  end
  let high = 0.9 * supply
  let low = 0.1 * supply
  let wrong = 0
  let r0_read = 0
  let tap_read = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran m_true find v(rs$bit) at=$when
    meas tran m_comp find v(rs{$bit}b) at=$when
    let want = floor(r0_want / weight) - 2 * floor(r0_want / (2 * weight))
    let one = (m_true gt high) and (m_comp lt low)
    let zero = (m_true lt low) and (m_comp gt high)
    let wrong = wrong + not ((want and one) or ((not want) and zero))
    let r0_read = r0_read + weight * one
    let weight = 2 * weight
  end
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran m_true find v(ts$bit) at=$when
    meas tran m_comp find v(ts{$bit}b) at=$when
    let want = floor(tap_want / weight) - 2 * floor(tap_want / (2 * weight))
    let one = (m_true gt high) and (m_comp lt low)
    let zero = (m_true lt low) and (m_comp gt high)
    let wrong = wrong + not ((want and one) or ((not want) and zero))
    let tap_read = tap_read + weight * one
    let weight = 2 * weight
  end
  echo "wrong_bits_$name = $&wrong"
  echo "r0_code_$name = $&r0_read"
  echo "tap_code_$name = $&tap_read"
  if $case <> 2
    meas tran m_force find v(force) at=$when
    let forced = m_force gt supply_half
    echo "forced_$name = $&forced"
  end
end
echo "netlist: schematic (spice/level_shift.spice and spice/vddd_detect.spice with estimated wire loads)"
.endc
.end
