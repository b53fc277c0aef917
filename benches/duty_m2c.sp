* -----------------------------------------------------------------------------
* duty_m2c.sp: duty cycle of mcml_m2c_1's CMOS output at 2 Gb/s
* -----------------------------------------------------------------------------
* A 1010 pattern at the weakest levels, 30 ps edges (20 to 80 %), 8 fF on Y. The high time
* over the period is read at half VDD in the ninth period, after eight to settle.

* run rate
.param bit    = 500p
.param edge   = 50p
.csparam bit  = {bit}

* supply and bias
vdd   vdd  0 {vdd}
evddb vddb 0 vdd 0 1
xbias vddb 0 vbn vbp mcml_refbias

* differential square wave, first rise at one bit
va    a    0 pulse({hi0} {lo1} {bit} {edge} {edge} {bit - edge} {2 * bit})
van   a_n  0 pulse({lo1} {hi0} {bit} {edge} {edge} {bit - edge} {2 * bit})

* cell
xdut a a_n y vbn vbp vdd 0 mcml_m2c_1
cy   y 0 8f

* half VDD, the level the crossings are read at
vmid  mid  0 {vdd / 2}

.option klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16
.control
let step = bit / 100
let stop = 25 * bit
tran $&step $&stop 0 $&step

* the ninth period
meas tran r1 when v(y) = v(mid) rise = 9
meas tran f1 when v(y) = v(mid) fall = 9
meas tran r2 when v(y) = v(mid) rise = 10
let duty = (f1 - r1) / (r2 - r1) * 100
echo "duty_pct = $&duty"
.endc
.end
