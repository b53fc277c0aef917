* -----------------------------------------------------------------------------
* dc_dlat.sp: static figures of mcml_dlat_1 at the weakest input levels
* -----------------------------------------------------------------------------
* One copy of the cell a state, each on its own supply so that its current is its own; the
* fixture runs from vddb, a copy of VDD (design review, DR-6). In hold, D takes the value
* opposite to the stored Q.

* supplies and bias
vddpass0 vddpass0 0 {vdd}
vddpass1 vddpass1 0 {vdd}
vddhold0 vddhold0 0 {vdd}
vddhold1 vddhold1 0 {vdd}
evddb    vddb     0 vddpass0 0 1
xbias    vddb     0 vbn vbp mcml_refbias

* the weakest 1 and 0
vone  one  0 {lo1}
vzero zero 0 {hi0}

* cells: transparent (pass) with D at 0 and 1, holding Q at 0 and 1
xpass0 zero one  one  zero qpass0 qnpass0 vbn vbp vddpass0 0 mcml_dlat_1
xpass1 one  zero one  zero qpass1 qnpass1 vbn vbp vddpass1 0 mcml_dlat_1
xhold0 one  zero zero one  qhold0 qnhold0 vbn vbp vddhold0 0 mcml_dlat_1
xhold1 zero one  zero one  qhold1 qnhold1 vbn vbp vddhold1 0 mcml_dlat_1

* stored states
* A latch in hold is bistable, and ngspice's operating point lands in the state that D drives
* even with .nodeset on Q and Q_N. So the held states start from .ic and settle in a 5 ns
* transient, and every figure is read at its last point. Extracted, the held levels at 1 ns
* lie within 0.03 mV of those at 5 ns at all three corners.
.ic v(qhold0)={vdd - 0.45} v(qnhold0)={vdd}
.ic v(qhold1)={vdd}        v(qnhold1)={vdd - 0.45}

.control
tran 10p 5n
let last = length(time) - 1

* held levels
let lq0  = v(qhold0)[last]
let lqn0 = v(qnhold0)[last]
let lq1  = v(qhold1)[last]
let lqn1 = v(qnhold1)[last]
echo "hold0_q = $&lq0"
echo "hold0_q_n = $&lqn0"
echo "hold1_q = $&lq1"
echo "hold1_q_n = $&lqn1"

* swing of each output: its 1 in one state minus its 0 in the other
let sw_q   = v(qpass1)[last] - v(qpass0)[last]
let sw_qn  = v(qnpass0)[last] - v(qnpass1)[last]
let sw_qh  = v(qhold1)[last] - v(qhold0)[last]
let sw_qnh = v(qnhold0)[last] - v(qnhold1)[last]
echo "swing = $&sw_q"
echo "swing = $&sw_qn"
echo "swing = $&sw_qh"
echo "swing = $&sw_qnh"

* level margins in mV in every state: a 1 above lo1, a 0 below hi0
foreach s pass0 hold0
  let m0 = (v(zero)[last] - v(q$s)[last]) * 1000
  let m1 = (v(qn$s)[last] - v(one)[last]) * 1000
  echo "level_margin_mv = $&m0"
  echo "level_margin_mv = $&m1"
end
foreach s pass1 hold1
  let m1 = (v(q$s)[last] - v(one)[last]) * 1000
  let m0 = (v(zero)[last] - v(qn$s)[last]) * 1000
  echo "level_margin_mv = $&m1"
  echo "level_margin_mv = $&m0"
end

* hold margins in mV: the same, in the two hold states alone
let h0 = (v(zero)[last] - v(qhold0)[last]) * 1000
let h1 = (v(qnhold0)[last] - v(one)[last]) * 1000
let h2 = (v(qhold1)[last] - v(one)[last]) * 1000
let h3 = (v(zero)[last] - v(qnhold1)[last]) * 1000
echo "hold_margin_mv = $&h0"
echo "hold_margin_mv = $&h1"
echo "hold_margin_mv = $&h2"
echo "hold_margin_mv = $&h3"

* bias and currents
let vbpv = v(vbp)[last]
echo "vbp = $&vbpv"
let irep = i(v.xbias.vmrt)[last]
foreach s pass0 pass1 hold0 hold1
  let isup = -i(vdd$s)[last]
  let iu = isup * 1e6
  let m = isup / irep
  echo "tail_ua = $&iu"
  echo "tail_match = $&m"
end
.endc
.end
