* Study 6, level closure, at ss, 1.08 V, 125 C. The bench is s6_levels.inc.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.control
set corner=ss
.endc
.include s6_levels.inc
.end
