* -----------------------------------------------------------------------------
* mcml_m2c_1.spice: MCML-to-CMOS converter schematic, the study's Fig. 1(e)
* -----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout; sizes agree with
* layout/sizes.csv. The layout splits the tail into two halves of one finger. The mirror's
* diode sits on A_N's side, so amp = !A and the inverter gives Y = A. VBP only passes
* through the cell on its track.
.subckt mcml_m2c_1 A A_N Y VBN VBP VDD VSS
XMT t      VBN    VSS VSS sg13_lv_nmos w=1.92u l=0.52u ng=2
XMA amp    A      t   VSS sg13_lv_nmos w=1.92u l=0.13u ng=2
XMB mirror A_N    t   VSS sg13_lv_nmos w=1.92u l=0.13u ng=2
XML amp    mirror VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=2
XMR mirror mirror VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=2
XIN Y      amp    VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
XIP Y      amp    VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=2
.ends mcml_m2c_1
