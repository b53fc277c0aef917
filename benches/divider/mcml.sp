* -----------------------------------------------------------------------------
* mcml.sp: MCML divide-by-two from two mcml_dlat_1
* -----------------------------------------------------------------------------
* ensteer/divider.py puts the corner's header and the extracted netlists of mcml_dlat_1 and
* mcml_buf_1, refbias.spice and levels.spice before these lines, and sets the period.

* run frequency
.param period = 1n
.param ramp   = {min(50p, period / 4)}
.param cycles = 22
.csparam period = {period}
.csparam cycles = {cycles}

* supplies and bias
vvdd  vdd  0 {vdd}
evddb vddb 0 vdd 0 1
xbias vddb 0 vbn vbp mcml_refbias

* ideal differential clock at the weakest levels, first rise at half a period
vclk   clk_in   0 pulse({hi0} {lo1} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
vclk_n clk_in_n 0 pulse({lo1} {hi0} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* clock buffer
xclock clk_in clk_in_n clk clk_n vbn vbp vdd 0 mcml_buf_1

* master on CLK, slave on CLK_N, the slave's Q_N back to the master's D
xmaster q_n q   clk   clk_n qm q_mn vbn vbp vdd 0 mcml_dlat_1
xslave  qm  q_mn clk_n clk  q  q_n  vbn vbp vdd 0 mcml_dlat_1

* slave loads
cq   q   0 8f
cq_n q_n 0 8f

* The master holds while the clock starts at 0, and a held latch in the operating point may
* sit balanced with Q = Q_N, so its state is set here.
.ic v(qm) = {lo1} v(q_mn) = {hi0}

.option klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16
.control
set wr_singlescale
let step = period / 200
let stop = cycles * period
let most = period / 100
tran $&step $&stop 0 $&most
wrdata divider.txt v(clk) v(clk_n) v(q) v(q_n)
.endc
.end
