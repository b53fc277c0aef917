* ---------------------------------------------------------------------------
* m2c_sizing_ss.sp: converter sizing study at slow_1p08V_125C
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.08
.include m2c_sizing.inc
.end
