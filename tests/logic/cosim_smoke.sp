lawseg segment controller in d_cosim, table load and one interval change

* CONTROLLER
* Run from build/logic/smoke, which holds table.hex, so the wrapper finds
* both the table and the compiled design one level up.
.model controller d_cosim simulation="ivlng" sim_args=["../lawseg_cosim.vvp"]
acontroller [clk rst_n t7 t6 t5 t4 t3 t2 t1 t0]
+ [valid s2 s1 s0 r7 r6 r5 r4 r3 r2 r1 r0 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] controller

* STIMULUS
.func code_bit(code, n) {1.2 * (floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1)))}
.param code_load=70 code_change=150 t_change=80u t_edge=20n

vclk clk_a 0 pulse(0 1.2 0.5u 10n 10n 490n 1u)
vrst rst_a 0 pwl(0 0 3.2u 0 3.22u 1.2)
vt7 t7_a 0 pwl(0 {code_bit(code_load, 7)} {t_change} {code_bit(code_load, 7)} {t_change + t_edge} {code_bit(code_change, 7)})
vt6 t6_a 0 pwl(0 {code_bit(code_load, 6)} {t_change} {code_bit(code_load, 6)} {t_change + t_edge} {code_bit(code_change, 6)})
vt5 t5_a 0 pwl(0 {code_bit(code_load, 5)} {t_change} {code_bit(code_load, 5)} {t_change + t_edge} {code_bit(code_change, 5)})
vt4 t4_a 0 pwl(0 {code_bit(code_load, 4)} {t_change} {code_bit(code_load, 4)} {t_change + t_edge} {code_bit(code_change, 4)})
vt3 t3_a 0 pwl(0 {code_bit(code_load, 3)} {t_change} {code_bit(code_load, 3)} {t_change + t_edge} {code_bit(code_change, 3)})
vt2 t2_a 0 pwl(0 {code_bit(code_load, 2)} {t_change} {code_bit(code_load, 2)} {t_change + t_edge} {code_bit(code_change, 2)})
vt1 t1_a 0 pwl(0 {code_bit(code_load, 1)} {t_change} {code_bit(code_load, 1)} {t_change + t_edge} {code_bit(code_change, 1)})
vt0 t0_a 0 pwl(0 {code_bit(code_load, 0)} {t_change} {code_bit(code_load, 0)} {t_change + t_edge} {code_bit(code_change, 0)})

abridge [clk_a rst_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a]
+ [clk rst_n t7 t6 t5 t4 t3 t2 t1 t0] to_digital
.model to_digital adc_bridge in_low=0.4 in_high=0.8

* READBACK
adac [valid s2 s1 s0 r7 r6 r5 r4 r3 r2 r1 r0 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+ [valid_a s2_a s1_a s0_a r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a
+ p10_a p9_a p8_a p7_a p6_a p5_a p4_a p3_a p2_a p1_a p0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1
tran 0.1u 200u

let valid_v = v(valid_a)
let segment_v = 4*v(s2_a) + 2*v(s1_a) + v(s0_a)
let r0_v = 128*v(r7_a) + 64*v(r6_a) + 32*v(r5_a) + 16*v(r4_a)
+ + 8*v(r3_a) + 4*v(r2_a) + 2*v(r1_a) + v(r0_a)
let tap_v = 1024*v(p10_a) + 512*v(p9_a) + 256*v(p8_a) + 128*v(p7_a)
+ + 64*v(p6_a) + 32*v(p5_a) + 16*v(p4_a) + 8*v(p3_a) + 4*v(p2_a) + 2*v(p1_a) + v(p0_a)

meas tran valid_load find valid_v at=75u
meas tran segment_load find segment_v at=75u
meas tran r0_load find r0_v at=75u
meas tran tap_load find tap_v at=75u
meas tran valid_change find valid_v at=195u
meas tran segment_change find segment_v at=195u
meas tran r0_change find r0_v at=195u
meas tran tap_change find tap_v at=195u

echo "table_valid_load = $&valid_load"
echo "segment_load = $&segment_load"
echo "r0_code_load = $&r0_load"
echo "tap_code_load = $&tap_load"
echo "table_valid_change = $&valid_change"
echo "segment_change = $&segment_change"
echo "r0_code_change = $&r0_change"
echo "tap_code_change = $&tap_change"
.endc

.end
