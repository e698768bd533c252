vsup vdd 0 dc 3.3
rload vref 0 10meg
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
xref vdd 0 vref r0_0 r0_1 r0_2 r0_3 r0_4 r0_5 r0_6 r0_7 tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 toyref
