* mcml_buf_1: MCML buffer, the study's Fig. 1(b) (Section III-B). Written from the circuit,
* never extracted from the layout; sizes agree with layout/sizes.csv.
* Y = A, Y_N = !A for complementary inputs at MCML levels (1 = VDD, 0 = VDD - Vswing).
* The tail is one device here; the layout splits it into two halves of one finger.
.subckt mcml_buf_1 A A_N Y Y_N VBN VBP VDD VSS
XMT t VBN VSS VSS sg13_lv_nmos w=1.92u l=0.53u ng=2
XMA Y_N A t VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XMB Y A_N t VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XML Y_N VBP VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XMR Y VBP VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
.ends mcml_buf_1
