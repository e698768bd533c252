tap string dc
.include header.spice
.include ../../spice/tap_string.spice

* STRING CURRENT
itop 0 top dc 9.3u

* SELECT LINES
* One dc sweep steps through the sampled codes, because every further analysis of a
* netlist this size costs several seconds of device setup. Between two codes the
* new line rises before the old one falls, so no tree node is left floating, and
* Newton stays out of gmin stepping.
vindex index 0 0
bcode code 0 v=pwl(v(index), 0, 0, 1, 1, 2, 128, 3, 256, 4, 384, 5, 511, 6, 512, 7, 640, 8, 768, 9, 896, 10, 1023, 11, 1024, 12, 1025, 13, 1152, 14, 1280, 15, 1408, 16, 1535, 17, 1536, 18, 1664, 19, 1792, 20, 1920, 21, 2046, 22, 2047)
bs0 d0 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 1, 1, 1, 1.5, 1, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 1, 12, 1, 12.5, 1, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 0, 21, 0, 21.5, 1, 22, 1)
rs0 d0 s0 10k
bb0 e0 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 0, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 0, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 1, 21.5, 1, 22, 0)
rb0 e0 s0b 10k
bs1 d1 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs1 d1 s1 10k
bb1 e1 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb1 e1 s1b 10k
bs2 d2 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs2 d2 s2 10k
bb2 e2 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb2 e2 s2b 10k
bs3 d3 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs3 d3 s3 10k
bb3 e3 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb3 e3 s3b 10k
bs4 d4 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs4 d4 s4 10k
bb4 e4 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb4 e4 s4b 10k
bs5 d5 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs5 d5 s5 10k
bb5 e5 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb5 e5 s5b 10k
bs6 d6 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs6 d6 s6 10k
bb6 e6 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 0, 21.5, 0, 22, 0)
rb6 e6 s6b 10k
bs7 d7 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 1, 2, 1, 2.5, 1, 3, 0, 3.5, 1, 4, 1, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 1, 7, 1, 7.5, 1, 8, 0, 8.5, 1, 9, 1, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 1, 13, 1, 13.5, 1, 14, 0, 14.5, 1, 15, 1, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 1, 18, 1, 18.5, 1, 19, 0, 19.5, 1, 20, 1, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs7 d7 s7 10k
bb7 e7 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 0, 2.5, 1, 3, 1, 3.5, 1, 4, 0, 4.5, 0, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 0, 7.5, 1, 8, 1, 8.5, 1, 9, 0, 9.5, 0, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 0, 13.5, 1, 14, 1, 14.5, 1, 15, 0, 15.5, 0, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 0, 18.5, 1, 19, 1, 19.5, 1, 20, 0, 20.5, 0, 21, 0, 21.5, 0, 22, 0)
rb7 e7 s7b 10k
bs8 d8 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs8 d8 s8 10k
bb8 e8 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 0, 3.5, 0, 4, 0, 4.5, 0, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 0, 8.5, 0, 9, 0, 9.5, 0, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 0, 14.5, 0, 15, 0, 15.5, 0, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 0, 19.5, 0, 20, 0, 20.5, 0, 21, 0, 21.5, 0, 22, 0)
rb8 e8 s8b 10k
bs9 d9 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 0, 5, 0, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 0, 16, 0, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs9 d9 s9 10k
bb9 e9 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 0, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 1, 16.5, 1, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 0, 21, 0, 21.5, 0, 22, 0)
rb9 e9 s9b 10k
bs10 d10 0 v={vdd} * pwl(v(index), 0, 0, 0.5, 0, 1, 0, 1.5, 0, 2, 0, 2.5, 0, 3, 0, 3.5, 0, 4, 0, 4.5, 0, 5, 0, 5.5, 0, 6, 0, 6.5, 0, 7, 0, 7.5, 0, 8, 0, 8.5, 0, 9, 0, 9.5, 0, 10, 0, 10.5, 1, 11, 1, 11.5, 1, 12, 1, 12.5, 1, 13, 1, 13.5, 1, 14, 1, 14.5, 1, 15, 1, 15.5, 1, 16, 1, 16.5, 1, 17, 1, 17.5, 1, 18, 1, 18.5, 1, 19, 1, 19.5, 1, 20, 1, 20.5, 1, 21, 1, 21.5, 1, 22, 1)
rs10 d10 s10 10k
bb10 e10 0 v={vdd} * pwl(v(index), 0, 1, 0.5, 1, 1, 1, 1.5, 1, 2, 1, 2.5, 1, 3, 1, 3.5, 1, 4, 1, 4.5, 1, 5, 1, 5.5, 1, 6, 1, 6.5, 1, 7, 1, 7.5, 1, 8, 1, 8.5, 1, 9, 1, 9.5, 1, 10, 1, 10.5, 1, 11, 0, 11.5, 0, 12, 0, 12.5, 0, 13, 0, 13.5, 0, 14, 0, 14.5, 0, 15, 0, 15.5, 0, 16, 0, 16.5, 0, 17, 0, 17.5, 0, 18, 0, 18.5, 0, 19, 0, 19.5, 0, 20, 0, 20.5, 0, 21, 0, 21.5, 0, 22, 0)
rb10 e10 s10b 10k

xdut top vref 0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s0b s1b s2b s3b s4b s5b s6b s7b s8b s9b s10b tap_string

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu
.save v(vref) v(top) v(code)

.control
dc vindex 0 22 0.5
let sweep = v(vref)
let taps = vector(23)
let codes = vector(23)
let toptrack = vector(23)
let k = 0
while k < 23
  let taps[k] = sweep[2 * k]
  let codes[k] = v(code)[2 * k]
  let toptrack[k] = v(top)[2 * k]
  let k = k + 1
end

* SELECTED TAPS
let tap = taps[0]
echo "tap_v_code0 = $&tap"
let tap = taps[1]
echo "tap_v_code1 = $&tap"
let tap = taps[10]
echo "tap_v_code1023 = $&tap"
let tap1024 = taps[11]
echo "tap_v_code1024 = $&tap1024"
let tap = taps[12]
echo "tap_v_code1025 = $&tap"
let tap = taps[21]
echo "tap_v_code2046 = $&tap"
let tap = taps[22]
echo "tap_v_code2047 = $&tap"

* STEPS
let pairs = vector(6)
let pairs[0] = taps[1] - taps[0]
let pairs[1] = taps[6] - taps[5]
let pairs[2] = taps[11] - taps[10]
let pairs[3] = taps[12] - taps[11]
let pairs[4] = taps[17] - taps[16]
let pairs[5] = taps[22] - taps[21]
let step_mid_uv = pairs[2] * 1e6
let step_max_uv = vecmax(pairs) * 1e6
let step_max_at_1v2_uv = step_max_uv * 1.2 / tap1024
echo "step_mid_uv = $&step_mid_uv"
echo "step_max_uv = $&step_max_uv"
echo "step_max_at_1v2_uv = $&step_max_at_1v2_uv"

* STRING VALUES
let unit_ohm = (taps[22] - taps[0]) / 2047 / 9.3e-6
let r4_1024_kohm = tap1024 / 9.3e-6 / 1e3
let r3_r4_kohm = toptrack[11] / 9.3e-6 / 1e3
echo "unit_ohm = $&unit_ohm"
echo "r4_1024_kohm = $&r4_1024_kohm"
echo "r3_r4_kohm = $&r3_r4_kohm"

* MONOTONIC OVER THE SAMPLED CODES
let rises = taps[1,22] - taps[0,21]
let code_rises = codes[1,22] - codes[0,21]
let smallest = vecmin(rises)
let monotonic = 0
if smallest > 0
  let monotonic = 1
end
let code_step = vecmin(code_rises)
if code_step < 0.5
  echo "error: the code table is not increasing"
  let monotonic = 0
end
echo "monotonic = $&monotonic"
.endc
.end
