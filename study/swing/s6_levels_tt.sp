* Study 6, level closure, at tt, 1.2 V, 25 C. The bench is s6_levels.inc.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.control
set corner=tt
.endc
.include s6_levels.inc
.end
