.subckt bg_opamp vdd vss inn inp out ibias o1

* BIAS FROM THE CORE MIRROR LEG (2.3 uA)
xm9 ibias ibias vss vss sg13_hv_nmos w=4u l=8u ; diode, gm/ID near 8
xm10 pb ibias vss vss sg13_hv_nmos w=4u l=8u ; copies 2.3 uA into the pb diode
xm11 pb pb vdd vdd sg13_hv_pmos w=4.5u l=4u ; pb diode

* INPUT STAGE
* The pair runs in weak inversion (gm/ID near 17) and W*L is 80 um2, so its own offset sigma is about 0.5 mV.
xm5 tail pb vdd vdd sg13_hv_pmos w=9u l=4u ; tail, 4.6 uA
xm1 o1b inn tail vdd sg13_hv_pmos w=20u l=4u ; inverting input, node A
xm2 o1 inp tail vdd sg13_hv_pmos w=20u l=4u ; non-inverting input, R0 tap
xm3 o1b o1b vss vss sg13_hv_nmos w=8u l=8u ; load diode, gm/ID near 8, W*L 64 um2
xm4 o1 o1b vss vss sg13_hv_nmos w=8u l=8u ; load

* OUTPUT STAGE
* xm6 is twice xm3 at the same Vgs, so it carries twice the branch current and the systematic offset is zero.
xm6 out o1 vss vss sg13_hv_nmos w=16u l=8u ; 4.6 uA
xm7 out pb vdd vdd sg13_hv_pmos w=9u l=4u ; current-source load, 4.6 uA

* MILLER COMPENSATION
xcc oz o1 cap_cmim w=36.5u l=36.5u ; 2 pF
xrz out oz vss rppd w=0.5u l=50u ; about 27 kohm near 1/gm6, moves the right-half-plane zero out
* ESTIMATED WIRE LOADS
xw_pb pb vss cparasitic c=2f
xw_tail tail vss cparasitic c=2f
xw_o1b o1b vss cparasitic c=2f
xw_o1 o1 vss cparasitic c=2f
xw_oz oz vss cparasitic c=2f

.ends bg_opamp
