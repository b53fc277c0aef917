* Study 4, DR-1, unshifted AND2, at ss, 1.08 V, 125 C. The bench is s4_and2.inc.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.control
set corner=ss
.endc
.include s4_and2.inc
.end
