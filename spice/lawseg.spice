* The loop and start-up benches open the op-amp output and input through lawseg_split.
.subckt lawseg vdd vddd vss vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10
xbody vdd vddd vss vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 pg pg tap tap lawseg_split
.ends lawseg

.subckt lawseg_split vdd vddd vss vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 amp_out pg amp_inp tap

* ANALOG CORE
xcore vdd vss pg a b f e2 vtop ibias bg_core
xamp vdd vss a amp_inp amp_out ibias o1 bg_opamp
xstart vdd vss o1 e2 vtop bg_startup

* TRIM STRINGS
xr0 b f tap rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs0b rs1b rs2b rs3b rs4b rs5b rs6b rs7b vss r0_string
xtap vtop vref vss ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts0b ts1b ts2b ts3b ts4b ts5b ts6b ts7b ts8b ts9b ts10b tap_string

* CODE LEVEL SHIFTERS
* One detector forces all nineteen shifters to their default while vddd is below its trip. The
* shifter's own default is low. The two bits whose default is high (R0 bit 7, tap bit 10) get an
* inverted input and swapped outputs, so a missing vddd leaves the pair (128, 1024).
xdetect force vddd vdd vss vddd_detect
xls_r0 r0c0 rs0 rs0b force vddd vdd vss level_shift
xls_r1 r0c1 rs1 rs1b force vddd vdd vss level_shift
xls_r2 r0c2 rs2 rs2b force vddd vdd vss level_shift
xls_r3 r0c3 rs3 rs3b force vddd vdd vss level_shift
xls_r4 r0c4 rs4 rs4b force vddd vdd vss level_shift
xls_r5 r0c5 rs5 rs5b force vddd vdd vss level_shift
xls_r6 r0c6 rs6 rs6b force vddd vdd vss level_shift
xls_r7 r0c7n rs7b rs7 force vddd vdd vss level_shift
xls_t0 tc0 ts0 ts0b force vddd vdd vss level_shift
xls_t1 tc1 ts1 ts1b force vddd vdd vss level_shift
xls_t2 tc2 ts2 ts2b force vddd vdd vss level_shift
xls_t3 tc3 ts3 ts3b force vddd vdd vss level_shift
xls_t4 tc4 ts4 ts4b force vddd vdd vss level_shift
xls_t5 tc5 ts5 ts5b force vddd vdd vss level_shift
xls_t6 tc6 ts6 ts6b force vddd vdd vss level_shift
xls_t7 tc7 ts7 ts7b force vddd vdd vss level_shift
xls_t8 tc8 ts8 ts8b force vddd vdd vss level_shift
xls_t9 tc9 ts9 ts9b force vddd vdd vss level_shift
xls_t10 tc10n ts10b ts10 force vddd vdd vss level_shift
xinv_rp r0c7n r0c7 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; minimum lv, one shifter input
xinv_rn r0c7n r0c7 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; as xinv_rp
xinv_tp tc10n tc10 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; as xinv_rp
xinv_tn tc10n tc10 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; as xinv_rp

* ESTIMATED WIRE LOADS
xw_pg pg vss cparasitic c=60f
xw_a a vss cparasitic c=30f
xw_b b vss cparasitic c=30f
xw_tap tap vss cparasitic c=40f
xw_e2 e2 vss cparasitic c=20f
xw_vtop vtop vss cparasitic c=40f
xw_ibias ibias vss cparasitic c=20f
xw_force force vss cparasitic c=150f ; about 2 mm of metal2 at 0.073 fF/um, past both strings
xw_vref vref vss cparasitic c=80f
xw_rs0 rs0 vss cparasitic c=40f
xw_rs0b rs0b vss cparasitic c=40f
xw_rs1 rs1 vss cparasitic c=40f
xw_rs1b rs1b vss cparasitic c=40f
xw_rs2 rs2 vss cparasitic c=40f
xw_rs2b rs2b vss cparasitic c=40f
xw_rs3 rs3 vss cparasitic c=40f
xw_rs3b rs3b vss cparasitic c=40f
xw_rs4 rs4 vss cparasitic c=40f
xw_rs4b rs4b vss cparasitic c=40f
xw_rs5 rs5 vss cparasitic c=40f
xw_rs5b rs5b vss cparasitic c=40f
xw_rs6 rs6 vss cparasitic c=40f
xw_rs6b rs6b vss cparasitic c=40f
xw_rs7 rs7 vss cparasitic c=40f
xw_rs7b rs7b vss cparasitic c=40f
xw_ts0 ts0 vss cparasitic c=60f
xw_ts0b ts0b vss cparasitic c=60f
xw_ts1 ts1 vss cparasitic c=60f
xw_ts1b ts1b vss cparasitic c=60f
xw_ts2 ts2 vss cparasitic c=60f
xw_ts2b ts2b vss cparasitic c=60f
xw_ts3 ts3 vss cparasitic c=60f
xw_ts3b ts3b vss cparasitic c=60f
xw_ts4 ts4 vss cparasitic c=60f
xw_ts4b ts4b vss cparasitic c=60f
xw_ts5 ts5 vss cparasitic c=60f
xw_ts5b ts5b vss cparasitic c=60f
xw_ts6 ts6 vss cparasitic c=60f
xw_ts6b ts6b vss cparasitic c=60f
xw_ts7 ts7 vss cparasitic c=60f
xw_ts7b ts7b vss cparasitic c=60f
xw_ts8 ts8 vss cparasitic c=60f
xw_ts8b ts8b vss cparasitic c=60f
xw_ts9 ts9 vss cparasitic c=60f
xw_ts9b ts9b vss cparasitic c=60f
xw_ts10 ts10 vss cparasitic c=60f
xw_ts10b ts10b vss cparasitic c=60f
.ends lawseg_split
