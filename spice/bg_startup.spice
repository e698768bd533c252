.subckt bg_startup vdd vss o1 e2 vtop

* Q2 CURRENT SENSE
* xqs copies the current of one Q2 unit (about 0.1 uA), so its base draws under 0.4 nA from e2 at 125 C.
* xmcas holds its collector near 0.9 V, which keeps it out of saturation and under 1 V.
xqs qc e2 vss vss npn13G2 selft=0 ; self-heating off as in the core
xmcas pa vtop qc vss sg13_hv_nmos w=1u l=1u ; cascode, off while vtop is low
xmpa pa pa vdd vdd sg13_hv_pmos w=1u l=4u ; diode
xmpb run pa vdd vdd sg13_hv_pmos w=4u l=1u ; 16x copy, small gate so that pa follows the core down

* RELEASE AND RE-ARM
* While the kick is on, both pull-downs work against the sense copy, so the kick stops only once Q2
* carries 26 to 57 % of its working current. After the release the always-on string alone is left,
* and the kick comes back only below 5 to 11 % of it, where the core is off.
xmd1 run vdd d1 vss sg13_hv_nmos w=0.3u l=40u ; always on
xmd2 d1 vdd d2 vss sg13_hv_nmos w=0.3u l=40u
xmd3 d2 vdd d3 vss sg13_hv_nmos w=0.3u l=40u
xmd4 d3 vdd d4 vss sg13_hv_nmos w=0.3u l=40u
xmd5 d4 vdd d5 vss sg13_hv_nmos w=0.3u l=40u
xmd6 d5 vdd d6 vss sg13_hv_nmos w=0.3u l=40u
xmd7 d6 vdd d7 vss sg13_hv_nmos w=0.3u l=40u
xmd8 d7 vdd d8 vss sg13_hv_nmos w=0.3u l=40u
xmd9 d8 vdd vss vss sg13_hv_nmos w=0.3u l=40u
xmh0 run kick h1 vss sg13_hv_nmos w=0.3u l=1u ; on while kicking
xmh1 h1 vdd h2 vss sg13_hv_nmos w=0.3u l=40u
xmh2 h2 vdd h3 vss sg13_hv_nmos w=0.3u l=40u
xmh3 h3 vdd h4 vss sg13_hv_nmos w=0.3u l=40u
xmh4 h4 vdd vss vss sg13_hv_nmos w=0.3u l=40u

* KICK
* The kick feeds 0.8 to 2.4 uA into the op-amp's first-stage output, not into the mirror gates, so
* the op-amp's own output stage starts the core and its Miller capacitor carries the state across
* the release.
xmip kick run vdd vdd sg13_hv_pmos w=0.5u l=1u
xmin kick run vss vss sg13_hv_nmos w=0.5u l=1u
xmjp kickb kick vdd vdd sg13_hv_pmos w=0.5u l=1u
xmjn kickb kick vss vss sg13_hv_nmos w=0.5u l=1u
xmk o1 kickb vdd vdd sg13_hv_pmos w=0.3u l=20u ; long, sets the kick current

* ESTIMATED WIRE LOADS
xw_qc qc vss cparasitic c=2f
xw_pa pa vss cparasitic c=2f
xw_run run vss cparasitic c=2f
xw_kick kick vss cparasitic c=2f
xw_kickb kickb vss cparasitic c=2f

.ends bg_startup
