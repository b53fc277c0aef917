* Study 5, DR-5 and the buffer's tail length, at tt, 1.2 V, 25 C. The bench is s5_tail_length.inc.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.control
set corner=tt
.endc
.include s5_tail_length.inc
.end
