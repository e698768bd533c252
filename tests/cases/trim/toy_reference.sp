* Behavioural stand-in with the synthetic curve of lawseg.synthetic.typical_b, for testing the trim bench only
.subckt toyref vdd vss vref r0_0 r0_1 r0_2 r0_3 r0_4 r0_5 r0_6 r0_7 tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10
.param b00=1.1409217683011004 b01=2.0 b02=-0.001
.param b10=0.0007964799136419209 b11=26.2 b12=-9.7e-05
.param b20=-0.00024168034760624056 b21=0.05 b22=2e-06
.param line=50e-6
br0 r0 vss v = 13390 + 21.56*(1*u(v(r0_0) - 0.5) + 2*u(v(r0_1) - 0.5) + 4*u(v(r0_2) - 0.5) + 8*u(v(r0_3) - 0.5) + 16*u(v(r0_4) - 0.5) + 32*u(v(r0_5) - 0.5) + 64*u(v(r0_6) - 0.5) + 128*u(v(r0_7) - 0.5))
btap tap vss v = 1*u(v(tap_0) - 0.5) + 2*u(v(tap_1) - 0.5) + 4*u(v(tap_2) - 0.5) + 8*u(v(tap_3) - 0.5) + 16*u(v(tap_4) - 0.5) + 32*u(v(tap_5) - 0.5) + 64*u(v(tap_6) - 0.5) + 128*u(v(tap_7) - 0.5) + 256*u(v(tap_8) - 0.5) + 512*u(v(tap_9) - 0.5) + 1024*u(v(tap_10) - 0.5)
bref vref vss v = (1 + (v(tap) - 1024)*7.08e-5)
+ * ((b00 + b01/v(r0) + b02*ln(v(r0)))
+ + (b10 + b11/v(r0) + b12*ln(v(r0)))*(temper + 273.15)
+ + (b20 + b21/v(r0) + b22*ln(v(r0)))*(temper + 273.15)*ln(temper + 273.15))
+ + line*(v(vdd, vss) - 3.3)
.ends toyref
