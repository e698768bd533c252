* TRIM FIXTURE
* Code bits come from DC sources through 2 kohm. The procedure sets them with alter.
.include spice/lawseg.spice
.include benches/load.sp
vsup vdd 0 dc 3.3
vlog vddd 0 dc {vddd}
vr0_0 r0d0 0 dc 0
rr0_0 r0d0 r0c0 2k
vr0_1 r0d1 0 dc 0
rr0_1 r0d1 r0c1 2k
vr0_2 r0d2 0 dc 0
rr0_2 r0d2 r0c2 2k
vr0_3 r0d3 0 dc 0
rr0_3 r0d3 r0c3 2k
vr0_4 r0d4 0 dc 0
rr0_4 r0d4 r0c4 2k
vr0_5 r0d5 0 dc 0
rr0_5 r0d5 r0c5 2k
vr0_6 r0d6 0 dc 0
rr0_6 r0d6 r0c6 2k
vr0_7 r0d7 0 dc 0
rr0_7 r0d7 r0c7 2k
vtap_0 tapd0 0 dc 0
rtap_0 tapd0 tc0 2k
vtap_1 tapd1 0 dc 0
rtap_1 tapd1 tc1 2k
vtap_2 tapd2 0 dc 0
rtap_2 tapd2 tc2 2k
vtap_3 tapd3 0 dc 0
rtap_3 tapd3 tc3 2k
vtap_4 tapd4 0 dc 0
rtap_4 tapd4 tc4 2k
vtap_5 tapd5 0 dc 0
rtap_5 tapd5 tc5 2k
vtap_6 tapd6 0 dc 0
rtap_6 tapd6 tc6 2k
vtap_7 tapd7 0 dc 0
rtap_7 tapd7 tc7 2k
vtap_8 tapd8 0 dc 0
rtap_8 tapd8 tc8 2k
vtap_9 tapd9 0 dc 0
rtap_9 tapd9 tc9 2k
vtap_10 tapd10 0 dc 0
rtap_10 tapd10 tc10 2k
xdut vdd vddd 0 vref r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r0c6 r0c7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 lawseg
xload vref vdd 0 vref_load
.nodeset v(xdut.xbody.a)=0.65 v(xdut.xbody.e2)=0.6
