* -----------------------------------------------------------------------------
* kit.sp: the kit's divide-by-two, sg13g2_dfrbp_1 with Q_N to D
* -----------------------------------------------------------------------------
* ensteer/divider.py puts the corner's header and the extracted netlists of sg13g2_dfrbp_1 and
* sg13g2_buf_1 before these lines, and sets the period.

* run frequency
.param period = 1n
.param ramp   = {min(50p, period / 4)}
.param cycles = 22
.csparam period = {period}
.csparam cycles = {cycles}

* supply
vvdd vdd 0 {vdd}

* ideal rail-to-rail clock, first rise at half a period
vclk clk_in 0 pulse(0 {vdd} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* clock buffer
xclock clk clk_in vdd 0 sg13g2_buf_1

* flip-flop, Q_N to D, RESET_B high
xflop q q_n clk q_n vdd vdd 0 sg13g2_dfrbp_1

* the same loads as the MCML slave's
cq   q   0 8f
cq_n q_n 0 8f

.option klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16
.control
set wr_singlescale
let step = period / 200
let stop = cycles * period
let most = period / 100
tran $&step $&stop 0 $&most
wrdata divider.txt v(clk) v(q) v(q_n)
.endc
.end
