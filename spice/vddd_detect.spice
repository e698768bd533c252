.subckt vddd_detect force vddd vdd vss

* SENSE
* vddd on the gate of xsense works against the small current of xsource. That current grows by
* about half from 3.0 to 3.6 V, and xsense sits in weak inversion at the trip, so the trip moves
* by only about 40 mV with vdd. The rising trip must stay at least 0.1 V below vddd's 1.08 V
* minimum at every corner (0.86 V at ss, -40 C and 3.6 V, the highest). The detector has no
* self-biased reference and no start-up, so it has no second state.
xsource det vss vdd vdd sg13_hv_pmos w=0.3u l=120u  ; about 0.25 uA, long for little vdd dependence
xsense det vddd vss vss sg13_hv_nmos w=0.6u l=2u    ; weak inversion at the trip, narrow to keep the low trip above 0.5 V
xcdet vdd det vdd vdd sg13_hv_pmos w=1u l=2u        ; gate cap to vdd, det follows a vdd ramp
xcvddd vss vddd vss vss sg13_hv_nmos w=6u l=6u      ; holds a floating vddd down, hv oxide does not leak

* HYSTERESIS
xhold hys vss vdd vdd sg13_hv_pmos w=0.6u l=120u    ; twice xsource while forced, 70 to 120 mV
xswitch det ok hys vdd sg13_hv_pmos w=0.3u l=0.5u   ; closed while ok is low

* FORCE DRIVER
xokn ok det vss vss sg13_hv_nmos w=0.3u l=1u        ; long, det moves slowly
xokp ok det vdd vdd sg13_hv_pmos w=0.3u l=1u        ; as xokn
xcok vss ok vss vss sg13_hv_nmos w=1u l=1u          ; gate cap to vss, ok stays low on a ramp
xfn force ok vss vss sg13_hv_nmos w=2u l=0.45u      ; nineteen shifters and the force line
xfp force ok vdd vdd sg13_hv_pmos w=4u l=0.4u       ; twice the nmos for mobility

* FILTER
* About 54 fF on each node of the hysteresis loop, so that the loop snaps in about 20 ns (force
* from 3.3 V to 20 mV at tt) and a short glitch on vddd cannot trip it. With only wiring (2 fF) and
* the gate caps above, the snap was so fast that every whole-netlist ramp stopped there with
* 'timestep too small', at every corner (Design failures, "Detector snap that stopped the
* late-vddd ramps").
xfdet det vdd cap_cmim w=6u l=6u                    ; 54 fF, det follows vdd like xcdet
xfhys hys vdd cap_cmim w=6u l=6u                    ; 54 fF, hys rests near vdd
xfok ok vss cap_cmim w=6u l=6u                      ; 54 fF, ok rests at vss

* ESTIMATED WIRE LOADS
xw_det det vss cparasitic c=2f
xw_hys hys vss cparasitic c=2f
xw_ok ok vss cparasitic c=2f

.ends vddd_detect
