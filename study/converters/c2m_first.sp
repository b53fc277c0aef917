* -----------------------------------------------------------------------------
* c2m_first.sp: first transient of the mcml_c2m_1 schematic at typ
* -----------------------------------------------------------------------------
* The kit's sg13g2_inv_2 into 15 fF runs beside the cell on the same A, the edge that the
* converter's inverter is sized against. Run from a folder holding the kit's .spiceinit.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../benches/refbias.spice
.include ../../cells/mcml_c2m_1/mcml_c2m_1.spice
.temp 25
.param vdd    = 1.2
.param period = 1n
.param edge   = 30p

* supplies and bias
vvdd  vdd  0 {vdd}
evddb vddb 0 vdd 0 1
xbias vddb 0 vbn vbp mcml_refbias

* CMOS input, 1 GHz, first rise at half a period
va a 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})

* cell and loads
xdut a y y_n vbn vbp vdd 0 mcml_c2m_1
cy   y   0 8f
cy_n y_n 0 8f
ediff yd 0 y y_n 1

* reference inverter
xref a_ref a vdd 0 sg13g2_inv_2
cref a_ref 0 15f

.option method=gear reltol=1e-4
.control
tran 1p 6.5n

* levels at the end of the last cycle's two halves
meas tran y_hi  find v(y)   at=5.98n
meas tran y_lo  find v(y)   at=5.48n
meas tran yn_hi find v(y_n) at=5.48n
meas tran yn_lo find v(y_n) at=5.98n
let swing_y  = y_hi - y_lo
let swing_yn = yn_hi - yn_lo
echo "y_hi = $&y_hi"
echo "y_lo = $&y_lo"
echo "y_n_hi = $&yn_hi"
echo "y_n_lo = $&yn_lo"
echo "swing_y = $&swing_y"
echo "swing_y_n = $&swing_yn"

* delay A to Y: 50 % of A to the crossing of Y and Y_N, fifth edges
meas tran d_rise trig v(a) val=0.6 rise=5 targ v(yd) val=0 rise=5
meas tran d_fall trig v(a) val=0.6 fall=5 targ v(yd) val=0 fall=5
let d_rise_ps = d_rise * 1e12
let d_fall_ps = d_fall * 1e12
echo "delay_rise_ps = $&d_rise_ps"
echo "delay_fall_ps = $&d_fall_ps"

* a_n edges, 10 to 90 %, against the kit inverter's into 15 fF
meas tran an_r  trig v(xdut.a_n) val=0.12 rise=5 targ v(xdut.a_n) val=1.08 rise=5
meas tran an_f  trig v(xdut.a_n) val=1.08 fall=5 targ v(xdut.a_n) val=0.12 fall=5
meas tran ref_r trig v(a_ref)    val=0.12 rise=5 targ v(a_ref)    val=1.08 rise=5
meas tran ref_f trig v(a_ref)    val=1.08 fall=5 targ v(a_ref)    val=0.12 fall=5
let an_r_ps  = an_r * 1e12
let an_f_ps  = an_f * 1e12
let ref_r_ps = ref_r * 1e12
let ref_f_ps = ref_f * 1e12
echo "a_n_rise_ps = $&an_r_ps"
echo "a_n_fall_ps = $&an_f_ps"
echo "inv_2_15f_rise_ps = $&ref_r_ps"
echo "inv_2_15f_fall_ps = $&ref_f_ps"
.endc
.end
