* rx_slice receive slice
.subckt rx_slice din_pad clk_pad ibias_ctle ibias_clk
+ t0_d0 t0_d1 t0_d2 t0_d3 t0_d4 t0_d5 t0_d6
+ t1_d0 t1_d1 t1_d2 t1_d3 t1_d4 t1_d5 t1_d6
+ t2_d0 t2_d1 t2_d2 t2_d3 t2_d4 t2_d5 t2_d6
+ t3_d0 t3_d1 t3_d2 t3_d3 t3_d4 t3_d5 t3_d6
+ t4_d0 t4_d1 t4_d2 t4_d3 t4_d4 t4_d5 t4_d6
+ t5_d0 t5_d1 t5_d2 t5_d3 t5_d4 t5_d5 t5_d6
+ dly_c0 dly_c1 dly_c2 dly_c3 dly_c4 dly_c5 dly_v0 dly_v1 dly_v2
+ q_e0_0 q_e0_1 q_e0_2 q_e0_3
+ q_e1_0 q_e1_1 q_e1_2 q_e1_3
+ q_e2_0 q_e2_1 q_e2_2 q_e2_3
+ q_o0_0 q_o0_1 q_o0_2 q_o0_3
+ q_o1_0 q_o1_1 q_o1_2 q_o1_3
+ q_o2_0 q_o2_1 q_o2_2 q_o2_3
+ ck250 vdd vss

* data path
Xpad_d din_pad din_core vdd vss pad_esd
Xctle din_core ref outp outn ibias_ctle vdd vss ctle
Cw_outp outp vss 20f   $ wire: CTLE to six slicers
Cw_outn outn vss 20f   $ wire: CTLE to six slicers

* clock path
Xpad_c clk_pad clk_core vdd vss pad_esd
Xclkrx clk_core ck_ip ck_im ck_qp ck_qm vbn_clk ibias_clk vdd vss clkrx
Xrot ck_ip ck_im ck_qp ck_qm ck_op ck_om dly_c0 dly_c1 dly_c2 dly_c3 dly_c4 dly_c5 vbn_clk
+ vdd vss rotator
Xlim ck_op ck_om cklim ck_e vbn_clk vdd vss limiter
Xdline cklim ckdl dly_v0 dly_v1 dly_v2 vdd vss dline
Xclkgen ckdl ck_e ck_o ck2_e ck2_o ck4 ck250 vdd vss clkgen
Cw_ip ck_ip vss 5f     $ wire: clkrx to rotator
Cw_im ck_im vss 5f     $ wire: clkrx to rotator
Cw_qp ck_qp vss 5f     $ wire: clkrx to rotator
Cw_qm ck_qm vss 5f     $ wire: clkrx to rotator
Cw_op ck_op vss 5f     $ wire: rotator to limiter
Cw_om ck_om vss 5f     $ wire: rotator to limiter
Cw_lim cklim vss 5f    $ wire: limiter to vernier
Cw_dl ckdl vss 5f      $ wire: vernier to clkgen
Cw_cke ck_e vss 20f    $ wire: bank E clock to three slicers and three demux4s
Cw_cko ck_o vss 20f    $ wire: bank O clock to three slicers and three demux4s
Cw_ck2e ck2_e vss 20f  $ wire: to three demux4s
Cw_ck2o ck2_o vss 20f  $ wire: to three demux4s
Cw_ck4 ck4 vss 20f     $ wire: to six demux4s

* thresholds, slicers and demultiplexers
* slicer e0 on bank E, between L0 and L1
Xdac_e0 t0_d0 t0_d1 t0_d2 t0_d3 t0_d4 t0_d5 t0_d6 thp_e0 thn_e0 vdd vss thdac
Xsl_e0 outp outn thp_e0 thn_e0 ck_e sq_e0 sqb_e0 vdd vss slicer
Xdm_e0 sq_e0 ck_e ck2_e ck4 q_e0_0 q_e0_1 q_e0_2 q_e0_3 vdd vss demux4
Cw_thp_e0 thp_e0 vss 5f  $ wire: DAC to slicer
Cw_thn_e0 thn_e0 vss 5f  $ wire: DAC to slicer
Cw_sq_e0 sq_e0 vss 5f    $ wire: slicer to demux4
* slicer e1 on bank E, between L1 and L2
Xdac_e1 t1_d0 t1_d1 t1_d2 t1_d3 t1_d4 t1_d5 t1_d6 thp_e1 thn_e1 vdd vss thdac
Xsl_e1 outp outn thp_e1 thn_e1 ck_e sq_e1 sqb_e1 vdd vss slicer
Xdm_e1 sq_e1 ck_e ck2_e ck4 q_e1_0 q_e1_1 q_e1_2 q_e1_3 vdd vss demux4
Cw_thp_e1 thp_e1 vss 5f  $ wire: DAC to slicer
Cw_thn_e1 thn_e1 vss 5f  $ wire: DAC to slicer
Cw_sq_e1 sq_e1 vss 5f    $ wire: slicer to demux4
* slicer e2 on bank E, between L2 and L3
Xdac_e2 t2_d0 t2_d1 t2_d2 t2_d3 t2_d4 t2_d5 t2_d6 thp_e2 thn_e2 vdd vss thdac
Xsl_e2 outp outn thp_e2 thn_e2 ck_e sq_e2 sqb_e2 vdd vss slicer
Xdm_e2 sq_e2 ck_e ck2_e ck4 q_e2_0 q_e2_1 q_e2_2 q_e2_3 vdd vss demux4
Cw_thp_e2 thp_e2 vss 5f  $ wire: DAC to slicer
Cw_thn_e2 thn_e2 vss 5f  $ wire: DAC to slicer
Cw_sq_e2 sq_e2 vss 5f    $ wire: slicer to demux4
* slicer o0 on bank O, between L0 and L1
Xdac_o0 t3_d0 t3_d1 t3_d2 t3_d3 t3_d4 t3_d5 t3_d6 thp_o0 thn_o0 vdd vss thdac
Xsl_o0 outp outn thp_o0 thn_o0 ck_o sq_o0 sqb_o0 vdd vss slicer
Xdm_o0 sq_o0 ck_o ck2_o ck4 q_o0_0 q_o0_1 q_o0_2 q_o0_3 vdd vss demux4
Cw_thp_o0 thp_o0 vss 5f  $ wire: DAC to slicer
Cw_thn_o0 thn_o0 vss 5f  $ wire: DAC to slicer
Cw_sq_o0 sq_o0 vss 5f    $ wire: slicer to demux4
* slicer o1 on bank O, between L1 and L2
Xdac_o1 t4_d0 t4_d1 t4_d2 t4_d3 t4_d4 t4_d5 t4_d6 thp_o1 thn_o1 vdd vss thdac
Xsl_o1 outp outn thp_o1 thn_o1 ck_o sq_o1 sqb_o1 vdd vss slicer
Xdm_o1 sq_o1 ck_o ck2_o ck4 q_o1_0 q_o1_1 q_o1_2 q_o1_3 vdd vss demux4
Cw_thp_o1 thp_o1 vss 5f  $ wire: DAC to slicer
Cw_thn_o1 thn_o1 vss 5f  $ wire: DAC to slicer
Cw_sq_o1 sq_o1 vss 5f    $ wire: slicer to demux4
* slicer o2 on bank O, between L2 and L3
Xdac_o2 t5_d0 t5_d1 t5_d2 t5_d3 t5_d4 t5_d5 t5_d6 thp_o2 thn_o2 vdd vss thdac
Xsl_o2 outp outn thp_o2 thn_o2 ck_o sq_o2 sqb_o2 vdd vss slicer
Xdm_o2 sq_o2 ck_o ck2_o ck4 q_o2_0 q_o2_1 q_o2_2 q_o2_3 vdd vss demux4
Cw_thp_o2 thp_o2 vss 5f  $ wire: DAC to slicer
Cw_thn_o2 thn_o2 vss 5f  $ wire: DAC to slicer
Cw_sq_o2 sq_o2 vss 5f    $ wire: slicer to demux4

.ends rx_slice
