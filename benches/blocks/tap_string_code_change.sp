tap string code change
.include header.spice
.include ../../spice/tap_string.spice

* STRING CURRENT
itop 0 top dc 9.3u

* CODE 1023 TO 1024 AT 1 US
* Each line has a 3 ns edge behind 1 kohm, close to a level_shift output. The lines of
* the lower tree levels carry more gates and so switch later, as they will on silicon.
vs0 d0 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs0 d0 s0 1k
vb0 e0 0 pwl(0 0 1u 0 1.003u {vdd})
rb0 e0 s0b 1k
vs1 d1 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs1 d1 s1 1k
vb1 e1 0 pwl(0 0 1u 0 1.003u {vdd})
rb1 e1 s1b 1k
vs2 d2 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs2 d2 s2 1k
vb2 e2 0 pwl(0 0 1u 0 1.003u {vdd})
rb2 e2 s2b 1k
vs3 d3 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs3 d3 s3 1k
vb3 e3 0 pwl(0 0 1u 0 1.003u {vdd})
rb3 e3 s3b 1k
vs4 d4 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs4 d4 s4 1k
vb4 e4 0 pwl(0 0 1u 0 1.003u {vdd})
rb4 e4 s4b 1k
vs5 d5 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs5 d5 s5 1k
vb5 e5 0 pwl(0 0 1u 0 1.003u {vdd})
rb5 e5 s5b 1k
vs6 d6 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs6 d6 s6 1k
vb6 e6 0 pwl(0 0 1u 0 1.003u {vdd})
rb6 e6 s6b 1k
vs7 d7 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs7 d7 s7 1k
vb7 e7 0 pwl(0 0 1u 0 1.003u {vdd})
rb7 e7 s7b 1k
vs8 d8 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs8 d8 s8 1k
vb8 e8 0 pwl(0 0 1u 0 1.003u {vdd})
rb8 e8 s8b 1k
vs9 d9 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rs9 d9 s9 1k
vb9 e9 0 pwl(0 0 1u 0 1.003u {vdd})
rb9 e9 s9b 1k
vs10 d10 0 pwl(0 0 1u 0 1.003u {vdd})
rs10 d10 s10 1k
vb10 e10 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rb10 e10 s10b 1k

xdut top vref 0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s0b s1b s2b s3b s4b s5b s6b s7b s8b s9b s10b tap_string

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu
.save v(vref)

.control

* OPERATING POINT AT TIGHT TOLERANCES
op
let vref_code1023 = v(vref)
echo "vref_code1023_v = $&vref_code1023"
rusage time totiter

* TRANSIENT
option reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear
tran 2n 5u
rusage time totiter traniter tranpoints
meas tran m_before avg v(vref) from=0.8u to=0.99u
meas tran m_high max v(vref) from=1u to=5u
meas tran m_low min v(vref) from=1u to=5u
meas tran m_2us find v(vref) at=2u
meas tran m_3us find v(vref) at=3u
meas tran m_end find v(vref) at=5u
let glitch_up_mv = (m_high - m_before) * 1e3
let glitch_down_mv = (m_before - m_low) * 1e3
let step_at_2us_uv = (m_2us - m_before) * 1e6
let step_at_3us_uv = (m_3us - m_before) * 1e6
let step_at_5us_uv = (m_end - m_before) * 1e6
echo "glitch_up_mv = $&glitch_up_mv"
echo "glitch_down_mv = $&glitch_down_mv"
echo "step_at_2us_uv = $&step_at_2us_uv"
echo "step_at_3us_uv = $&step_at_3us_uv"
echo "step_at_5us_uv = $&step_at_5us_uv"
.endc
.end
