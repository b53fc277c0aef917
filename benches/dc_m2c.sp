* -----------------------------------------------------------------------------
* dc_m2c.sp: static figures of mcml_m2c_1 at the weakest input levels
* -----------------------------------------------------------------------------
* One copy a input state, each on its own supply; the fixture runs from vddb, a copy of VDD.

* supplies and bias
vdd1  vdd1 0 {vdd}
vdd0  vdd0 0 {vdd}
evddb vddb 0 vdd1 0 1
xbias vddb 0 vbn vbp mcml_refbias

* inputs at the weakest levels
va1   a1  0 {lo1}
van1  an1 0 {hi0}
va0   a0  0 {hi0}
van0  an0 0 {lo1}

* cells, 8 fF on each CMOS output
xdut1 a1 an1 y1 vbn vbp vdd1 0 mcml_m2c_1
xdut0 a0 an0 y0 vbn vbp vdd0 0 mcml_m2c_1
cy1   y1 0 8f
cy0   y0 0 8f

.control
op

* CMOS output levels as shares of VDD
let hi = v(y1) / v(vdd1)
let lo = v(y0) / v(vdd0)
echo "out_high_share = $&hi"
echo "out_low_share = $&lo"

* static supply current of each state
let i1u = -i(vdd1) * 1e6
let i0u = -i(vdd0) * 1e6
let vbpv = v(vbp)
echo "static_ua = $&i1u"
echo "static_ua = $&i0u"
echo "vbp = $&vbpv"
.endc
.end
