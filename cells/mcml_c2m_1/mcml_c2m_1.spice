* -----------------------------------------------------------------------------
* mcml_c2m_1.spice: CMOS-to-MCML converter schematic, the study's Fig. 1(f)
* -----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout; sizes agree with
* layout/sizes.csv. A CMOS inverter makes a_n from A, and the two drive mcml_buf_1's pair
* rail to rail. The layout splits the tail into two halves of one finger. Each rppd lies
* over the substrate, so its body terminal is VSS.
.subckt mcml_c2m_1 A Y Y_N VBN VBP VDD VSS
XMIN a_n A   VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMIP a_n A   VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XMT  t   VBN VSS VSS sg13_lv_nmos w=1.92u l=0.52u ng=2
XMA  Y_N A   t   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMB  Y   a_n t   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XML  Y_N VBP VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XMR  Y   VBP VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XRL  VDD Y_N VSS     rppd         w=0.5u  l=1.2u  b=5 ps=0.18u
XRR  VDD Y   VSS     rppd         w=0.5u  l=1.2u  b=5 ps=0.18u
.ends mcml_c2m_1
