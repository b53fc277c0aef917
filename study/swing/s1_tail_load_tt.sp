* Study 1, tail current and load, at tt, 1.2 V, 25 C. The bench is s1_tail_load.inc.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.control
set corner=tt
.endc
.include s1_tail_load.inc
.end
