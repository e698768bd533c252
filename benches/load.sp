* REGULATOR LOAD ON VREF
* The input pair of a regulator error amplifier and 1 pF of wiring. A resistor sets the tail, so
* the operating point has no current source that can push a node out of range.
.subckt vref_load vref vdd vss
xm1 d1 vref tail vss sg13_hv_nmos w=10u l=2u
xm2 d2 fb tail vss sg13_hv_nmos w=10u l=2u
vfb fb vss 1.2
rtail tail vss 250k
rd1 vdd d1 400k
rd2 vdd d2 400k
xcw vref vss cparasitic c=1p
.ends vref_load
