code divider for the ngspice session test
vsup sup 0 dc 3.3
rsup sup vref 10k
rtemp vref 0 1k tc1=3e-3
vr0_0 r0_0 0 dc 0
vr0_1 r0_1 0 dc 0
vr0_2 r0_2 0 dc 0
vr0_3 r0_3 0 dc 0
vr0_4 r0_4 0 dc 0
vr0_5 r0_5 0 dc 0
vr0_6 r0_6 0 dc 0
vr0_7 r0_7 0 dc 0
vtap_0 tap_0 0 dc 0
vtap_1 tap_1 0 dc 0
vtap_2 tap_2 0 dc 0
vtap_3 tap_3 0 dc 0
vtap_4 tap_4 0 dc 0
vtap_5 tap_5 0 dc 0
vtap_6 tap_6 0 dc 0
vtap_7 tap_7 0 dc 0
vtap_8 tap_8 0 dc 0
vtap_9 tap_9 0 dc 0
vtap_10 tap_10 0 dc 0
rr0_0 r0_0 vref 1000000.0
rr0_1 r0_1 vref 500000.0
rr0_2 r0_2 vref 250000.0
rr0_3 r0_3 vref 125000.0
rr0_4 r0_4 vref 62500.0
rr0_5 r0_5 vref 31250.0
rr0_6 r0_6 vref 15625.0
rr0_7 r0_7 vref 7812.5
rtap_0 tap_0 vref 3906.25
rtap_1 tap_1 vref 1953.125
rtap_2 tap_2 vref 976.5625
rtap_3 tap_3 vref 488.28125
rtap_4 tap_4 vref 244.140625
rtap_5 tap_5 vref 122.0703125
rtap_6 tap_6 vref 61.03515625
rtap_7 tap_7 vref 30.517578125
rtap_8 tap_8 vref 15.2587890625
rtap_9 tap_9 vref 7.62939453125
rtap_10 tap_10 vref 3.814697265625
.end
