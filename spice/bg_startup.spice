.subckt bg_startup vdd vss pg e2 vtop

* Q2 CURRENT SENSE
* xqs copies the current of one Q2 unit (about 0.11 uA), so its base draws under 0.4 nA from e2 at 125 C.
* xmcas holds its collector near 0.9 V, which keeps it out of saturation and under 1 V.
xqs qc e2 vss vss npn13G2 selft=0 ; self-heating off as in the core
xmcas pa vtop qc vss sg13_hv_nmos w=1u l=1u ; cascode, off while vtop is low
xmpa pa pa vdd vdd sg13_hv_pmos w=1u l=4u ; diode
xmpb run pa vdd vdd sg13_hv_pmos w=16u l=4u ; 16x copy pulls run high

* ALWAYS-ON PULL-DOWN
* Six long devices in series sink about 0.4 uA, so run goes high once Q2 carries about 0.8 uA.
xmd1 run vdd d1 vss sg13_hv_nmos w=0.3u l=40u
xmd2 d1 vdd d2 vss sg13_hv_nmos w=0.3u l=40u
xmd3 d2 vdd d3 vss sg13_hv_nmos w=0.3u l=40u
xmd4 d3 vdd d4 vss sg13_hv_nmos w=0.3u l=40u
xmd5 d4 vdd d5 vss sg13_hv_nmos w=0.3u l=40u
xmd6 d5 vdd vss vss sg13_hv_nmos w=0.3u l=40u

* KICK
xmip kick run vdd vdd sg13_hv_pmos w=0.5u l=1u
xmin kick run vss vss sg13_hv_nmos w=0.5u l=1u
xmk pg kick vss vss sg13_hv_nmos w=0.5u l=4u ; pulls the mirror gates down while Q2 is off
* ESTIMATED WIRE LOADS
xw_qc qc vss cparasitic c=2f
xw_pa pa vss cparasitic c=2f
xw_run run vss cparasitic c=2f
xw_kick kick vss cparasitic c=2f

.ends bg_startup
