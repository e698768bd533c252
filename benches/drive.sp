* CODE DRIVERS
* Each bit comes from a 1.2 V inverter on vddd, as the controller's output would, through 2 kohm.
.subckt code_bit out vddd vss bit=0
vin in vss {vddd*(1-bit)}
xmp drv in vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn drv in vss vss sg13_lv_nmos w=0.5u l=0.13u
rs drv out 2k
.ends code_bit

xbit_r0 r0c0 vddd 0 code_bit bit={floor(r0code/1)-2*floor(r0code/2)}
xbit_r1 r0c1 vddd 0 code_bit bit={floor(r0code/2)-2*floor(r0code/4)}
xbit_r2 r0c2 vddd 0 code_bit bit={floor(r0code/4)-2*floor(r0code/8)}
xbit_r3 r0c3 vddd 0 code_bit bit={floor(r0code/8)-2*floor(r0code/16)}
xbit_r4 r0c4 vddd 0 code_bit bit={floor(r0code/16)-2*floor(r0code/32)}
xbit_r5 r0c5 vddd 0 code_bit bit={floor(r0code/32)-2*floor(r0code/64)}
xbit_r6 r0c6 vddd 0 code_bit bit={floor(r0code/64)-2*floor(r0code/128)}
xbit_r7 r0c7 vddd 0 code_bit bit={floor(r0code/128)-2*floor(r0code/256)}
xbit_t0 tc0 vddd 0 code_bit bit={floor(tapcode/1)-2*floor(tapcode/2)}
xbit_t1 tc1 vddd 0 code_bit bit={floor(tapcode/2)-2*floor(tapcode/4)}
xbit_t2 tc2 vddd 0 code_bit bit={floor(tapcode/4)-2*floor(tapcode/8)}
xbit_t3 tc3 vddd 0 code_bit bit={floor(tapcode/8)-2*floor(tapcode/16)}
xbit_t4 tc4 vddd 0 code_bit bit={floor(tapcode/16)-2*floor(tapcode/32)}
xbit_t5 tc5 vddd 0 code_bit bit={floor(tapcode/32)-2*floor(tapcode/64)}
xbit_t6 tc6 vddd 0 code_bit bit={floor(tapcode/64)-2*floor(tapcode/128)}
xbit_t7 tc7 vddd 0 code_bit bit={floor(tapcode/128)-2*floor(tapcode/256)}
xbit_t8 tc8 vddd 0 code_bit bit={floor(tapcode/256)-2*floor(tapcode/512)}
xbit_t9 tc9 vddd 0 code_bit bit={floor(tapcode/512)-2*floor(tapcode/1024)}
xbit_t10 tc10 vddd 0 code_bit bit={floor(tapcode/1024)-2*floor(tapcode/2048)}
