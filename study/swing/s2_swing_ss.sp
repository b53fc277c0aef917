* Study 2, swing, at ss, 1.08 V, 125 C. The bench is s2_swing.inc.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.control
set corner=ss
.endc
.include s2_swing.inc
.end
