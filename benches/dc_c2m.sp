* -----------------------------------------------------------------------------
* dc_c2m.sp: static figures of mcml_c2m_1, its CMOS input at the rails
* -----------------------------------------------------------------------------
* One copy a input state, each on its own supply; the fixture runs from vddb, a copy of VDD.

* supplies and bias
vdd1  vdd1 0 {vdd}
vdd0  vdd0 0 {vdd}
evddb vddb 0 vdd1 0 1
xbias vddb 0 vbn vbp mcml_refbias

* the weakest levels, as nodes to read
vone  one  0 {lo1}
vzero zero 0 {hi0}

* CMOS input at each rail
va1   a1 0 {vdd}
va0   a0 0 0

* cells
xdut1 a1 y1 yn1 vbn vbp vdd1 0 mcml_c2m_1
xdut0 a0 y0 yn0 vbn vbp vdd0 0 mcml_c2m_1

.control
op

* swing of each output
let sw_y  = v(y1) - v(y0)
let sw_yn = v(yn0) - v(yn1)
echo "swing = $&sw_y"
echo "swing = $&sw_yn"

* level margins in mV: a 1 above lo1, a 0 below hi0
let m1_y  = (v(y1) - v(one)) * 1000
let m0_yn = (v(zero) - v(yn1)) * 1000
let m0_y  = (v(zero) - v(y0)) * 1000
let m1_yn = (v(yn0) - v(one)) * 1000
echo "level_margin_mv = $&m1_y"
echo "level_margin_mv = $&m0_yn"
echo "level_margin_mv = $&m0_y"
echo "level_margin_mv = $&m1_yn"

* bias and currents
let vbpv = v(vbp)
let i1   = -i(vdd1)
let i0   = -i(vdd0)
let irep = i(v.xbias.vmrt)
let m1   = i1 / irep
let m0   = i0 / irep
let i1u  = i1 * 1e6
let i0u  = i0 * 1e6
echo "vbp = $&vbpv"
echo "tail_ua = $&i1u"
echo "tail_ua = $&i0u"
echo "tail_match = $&m1"
echo "tail_match = $&m0"
.endc
.end
