* -----------------------------------------------------------------------------
* mcml_dlat_1.spice: MCML D-latch, transparent while CLK is 1
* -----------------------------------------------------------------------------
* The study's Fig. 1(d) (Ensteer architecture, section 2.5): the lower pair CLK / CLK_N steers
* the tail to the sample pair on D or to the cross-coupled hold pair, which keeps Q and Q_N
* while CLK is 0. Written from the circuit, never extracted from the layout; sizes agree with
* layout/sizes.csv.
.subckt mcml_dlat_1 D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS
XMT  t   VBN   VSS VSS sg13_lv_nmos w=1.92u l=0.50u ng=2
XMC  s   CLK   t   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMCN sn  CLK_N t   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMDA Q_N D     s   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMDB Q   D_N   s   VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMHA Q_N Q     sn  VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XMHB Q   Q_N   sn  VSS sg13_lv_nmos w=7.68u l=0.13u ng=8
XML  Q_N VBP   VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XMR  Q   VBP   VDD VDD sg13_lv_pmos w=2.32u l=0.13u ng=4
XRL  VDD Q_N   VSS     rppd         w=0.5u  l=1.2u  b=5 ps=0.18u
XRR  VDD Q     VSS     rppd         w=0.5u  l=1.2u  b=5 ps=0.18u
.ends mcml_dlat_1
