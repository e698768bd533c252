npn13G2 unit over temperature at the leg current
.include build/kit/header_tt.spice

* Q1 units carry about 0.9 uA each in balance. The 1:8 pair is one unit at I against one at I/8.
.param iunit=0.875u
i1 0 e1 {iunit}
xq1 e1 e1 0 0 npn13G2
i2 0 e2 {iunit/8}
xq2 e2 e2 0 0 npn13G2

.control
dc temp -40 125 5
let dvbe = v(e1) - v(e2)
let slope = deriv(v(e1))
meas dc vbe_m40 find v(e1) at=-40
meas dc vbe_27 find v(e1) at=27
meas dc vbe_125 find v(e1) at=125
meas dc dvbe_m40 find dvbe at=-40
meas dc dvbe_27 find dvbe at=27
meas dc dvbe_125 find dvbe at=125
meas dc slope_27 find slope at=27
let dvbe_slope_uv_per_k = (dvbe_125 - dvbe_m40)/165*1e6
let vbe_slope_mv_per_k = slope_27*1e3
print vbe_slope_mv_per_k dvbe_slope_uv_per_k
wrdata build/kit/npn_unit.txt v(e1) dvbe
.endc
.end
