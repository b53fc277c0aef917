* Study 4, DR-1, unshifted AND2, at tt, 1.2 V, 25 C. The bench is s4_and2.inc.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.control
set corner=tt
.endc
.include s4_and2.inc
.end
