* Study 1, tail current and load, at ss, 1.08 V, 125 C. The bench is s1_tail_load.inc.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.control
set corner=ss
.endc
.include s1_tail_load.inc
.end
