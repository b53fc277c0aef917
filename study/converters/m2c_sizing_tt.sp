* ---------------------------------------------------------------------------
* m2c_sizing_tt.sp: converter sizing study at typ_1p20V_25C
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
.include m2c_sizing.inc
.end
