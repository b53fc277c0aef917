* dc: static figures of mcml_buf_1 on the reference-bias fixture, inputs at the weakest levels
* Two copies of the cell, one per input state, each on its own supply so that its current is
* the cell's alone; the fixture runs from vddb, a copy of VDD (design review, DR-6).
* Prints: swing (one value per output: its 1 level minus its 0 level), vbp, tail_ua (each
* copy's supply current, uA), tail_match (each copy's current over the replica's tail current).
vdd1 vdd1 0 {vdd}
vdd0 vdd0 0 {vdd}
evddb vddb 0 vdd1 0 1
xbias vddb 0 vbn vbp mcml_refbias
va1 a1 0 {lo1}
van1 an1 0 {hi0}
va0 a0 0 {hi0}
van0 an0 0 {lo1}
xdut1 a1 an1 y1 yn1 vbn vbp vdd1 0 mcml_buf_1
xdut0 a0 an0 y0 yn0 vbn vbp vdd0 0 mcml_buf_1
.control
op
let sw_y = v(y1) - v(y0)
let sw_yn = v(yn0) - v(yn1)
let i1 = -i(vdd1)
let i0 = -i(vdd0)
let irep = i(v.xbias.vmrt)
let m1 = i1 / irep
let m0 = i0 / irep
let i1u = i1 * 1e6
let i0u = i0 * 1e6
let vbpv = v(vbp)
echo "swing = $&sw_y"
echo "swing = $&sw_yn"
echo "vbp = $&vbpv"
echo "tail_ua = $&i1u"
echo "tail_ua = $&i0u"
echo "tail_match = $&m1"
echo "tail_match = $&m0"
.endc
.end
