* Study 5, DR-5 and the buffer's tail length, at ss, 1.08 V, 125 C. The bench is s5_tail_length.inc.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.control
set corner=ss
.endc
.include s5_tail_length.inc
.end
