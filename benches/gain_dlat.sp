* -----------------------------------------------------------------------------
* gain_dlat.sp: differential gain of mcml_dlat_1 from D, transparent
* -----------------------------------------------------------------------------
* D sits midway between the weakest levels, where the outputs cross, with CLK at its weakest
* 1. The AC drive is differential at 1 MHz.

* supply and bias
vdd   vdd  0 {vdd}
evddb vddb 0 vdd 0 1
xbias vddb 0 vbn vbp mcml_refbias

* levels
vone  one  0 {lo1}
vzero zero 0 {hi0}
vmid  mid  0 {(hi0 + lo1) / 2}

* D switching, CLK at 1
vd    d    mid dc 0 ac 0.5
vdn   d_n  mid dc 0 ac 0.5 180
xd d d_n one zero q q_n vbn vbp vdd 0 mcml_dlat_1

.control
ac lin 1 1meg 1meg
let gd = mag(v(q) - v(q_n))
echo "gain = $&gd"
.endc
.end
