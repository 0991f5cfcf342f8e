* rx_ctrl logic view with a gate on an undefined model
.subckt rx_ctrl RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0 MIX_OFF AUX_ON TEST_I TEST_I_N TEST_Q TEST_Q_N MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7 MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7 VDD VSS

* inputs at half the supply
Ain [RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0] [d_RST_N d_TEST_EN d_PATH_SEL1 d_PATH_SEL0 d_AUX_EN d_MON_SEL2 d_MON_SEL1 d_MON_SEL0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.0p fall_delay=1.0p)

* cells
A_11__0 d_PATH_SEL1 n1 logic_sg13g2_inv_1
A_12__0 d_PATH_SEL0 n2 logic_sg13g2_inv_1
A_13__0 [d_MON_SEL2 d_RST_N] n3 logic_sg13g2_nand2_1
A_14__0 [d_MON_SEL1 d_MON_SEL0 n3] d_MON_EN4 logic_sg13g2_nor3_1
A_15__0 [d_MON_SEL1 d_MON_SEL0 n3] d_MON_EN_N4 logic_sg13g2_or3_1
A_16__0 [d_MON_SEL1 d_MON_SEL0] n4 logic_sg13g2_nand2_1
A_17__0 [d_MON_SEL2 ~d_RST_N] n5 logic_sg13g2_nor2b_1
A_18__0 [~d_MON_SEL2 d_RST_N] n6 logic_sg13g2_nand2b_1
A_19__0 [n4 n6] d_MON_EN3 logic_sg13g2_nor2_1
A_20__0 [~n4 n5] d_MON_EN_N3 logic_sg13g2_nand2b_1
A_21__0 [d_MON_SEL0 ~d_MON_SEL1] n7 logic_sg13g2_nor2b_1
A_22__0 [~d_MON_SEL0 d_MON_SEL1] n8 logic_sg13g2_nand2b_1
A_23__0 [n3 n8] d_MON_EN6 logic_sg13g2_nor2_1
A_24__0 [~n3 n7] d_MON_EN_N6 logic_sg13g2_nand2b_1
A_25__0 [n6 n8] d_MON_EN2 logic_sg13g2_nor2_1
A_26__0 [n5 n7] d_MON_EN_N2 logic_sg13g2_nand2_1
A_27__0 [d_MON_SEL1 ~d_MON_SEL0] n9 logic_sg13g2_nor2b_1
A_28__0 [~d_MON_SEL1 d_MON_SEL0] n10 logic_sg13g2_nand2b_1
A_29__0 [n6 n10] d_MON_EN1 logic_sg13g2_nor2_1
A_30__0 [n5 n9] d_MON_EN_N1 logic_sg13g2_nand2_1
A_31__0 [n3 n10] d_MON_EN5 logic_sg13g2_nor2_1
A_32__0 [~n3 n9] d_MON_EN_N5 logic_sg13g2_nand2b_1
A_33__0 [n3 n4] d_MON_EN7 logic_sg13g2_nor2_1
A_34__0 [n3 n4] d_MON_EN_N7 logic_sg13g2_or2_1
A_35__0 [d_RST_N d_TEST_EN] n11 logic_sg13g2_nand2_1
A_36__0 n11 d_MIX_OFF logic_sg13g2_inv_9
A_37__0 [n1 d_PATH_SEL0] i1 logic_inner_and
A_37__1 [i1 n11] d_TEST_Q logic_sg13g2_a21oi_1
A_38__0 [d_PATH_SEL1 n2] i2 logic_inner_or
A_38__1 [i2 d_MIX_OFF] d_TEST_Q_N logic_sg13g2_o21ai_1
A_39__0 [d_PATH_SEL1 n2] i3 logic_inner_and
A_39__1 [i3 n11] d_TEST_I logic_sg13g2_a21oi_1
A_40__0 [n1 d_PATH_SEL0] i4 logic_inner_or
A_40__1 [i4 d_MIX_OFF] d_TEST_I_N logic_sg13g2_o21ai_1
A_41__0 [~d_AUX_EN d_RST_N] d_AUX_ON logic_sg13g2_nand2b_1
.model logic_sg13g2_inv_1 d_inverter(rise_delay=75.1p fall_delay=64.2p)
.model logic_sg13g2_nand2_1 d_nand(rise_delay=80.6p fall_delay=114.0p)
.model logic_sg13g2_nor3_1 d_nor(rise_delay=245.4p fall_delay=71.0p)
.model logic_sg13g2_or3_1 d_or(rise_delay=121.9p fall_delay=196.5p)
.model logic_sg13g2_nor2b_1 d_nor(rise_delay=183.3p fall_delay=104.7p)
.model logic_sg13g2_nand2b_1 d_nand(rise_delay=107.6p fall_delay=144.1p)
.model logic_sg13g2_nor2_1 d_nor(rise_delay=153.0p fall_delay=68.8p)
.model logic_sg13g2_or2_1 d_or(rise_delay=112.3p fall_delay=147.6p)
.model logic_inner_and d_and(rise_delay=1.0p fall_delay=1.0p)
.model logic_sg13g2_a21oi_1 d_nor(rise_delay=166.5p fall_delay=123.9p)
.model logic_inner_or d_or(rise_delay=1.0p fall_delay=1.0p)
.model logic_sg13g2_o21ai_1 d_nand(rise_delay=199.8p fall_delay=127.0p)

* outputs at the rails, with their driving cell's edges
Aout_MIX_OFF [d_MIX_OFF] [MIX_OFF] logic_out_sg13g2_inv_1
Aout_AUX_ON [d_AUX_ON] [AUX_ON] logic_out_sg13g2_nand2b_1
Aout_TEST_I [d_TEST_I] [TEST_I] logic_out_sg13g2_a21oi_1
Aout_TEST_I_N [d_TEST_I_N] [TEST_I_N] logic_out_sg13g2_o21ai_1
Aout_TEST_Q [d_TEST_Q] [TEST_Q] logic_out_sg13g2_a21oi_1
Aout_TEST_Q_N [d_TEST_Q_N] [TEST_Q_N] logic_out_sg13g2_o21ai_1
Aout_MON_EN7 [d_MON_EN7] [MON_EN7] logic_out_sg13g2_nor2_1
Aout_MON_EN6 [d_MON_EN6] [MON_EN6] logic_out_sg13g2_nor2_1
Aout_MON_EN5 [d_MON_EN5] [MON_EN5] logic_out_sg13g2_nor2_1
Aout_MON_EN4 [d_MON_EN4] [MON_EN4] logic_out_sg13g2_nor3_1
Aout_MON_EN3 [d_MON_EN3] [MON_EN3] logic_out_sg13g2_nor2_1
Aout_MON_EN2 [d_MON_EN2] [MON_EN2] logic_out_sg13g2_nor2_1
Aout_MON_EN1 [d_MON_EN1] [MON_EN1] logic_out_sg13g2_nor2_1
Aout_MON_EN_N7 [d_MON_EN_N7] [MON_EN_N7] logic_out_sg13g2_or2_1
Aout_MON_EN_N6 [d_MON_EN_N6] [MON_EN_N6] logic_out_sg13g2_nand2b_1
Aout_MON_EN_N5 [d_MON_EN_N5] [MON_EN_N5] logic_out_sg13g2_nand2b_1
Aout_MON_EN_N4 [d_MON_EN_N4] [MON_EN_N4] logic_out_sg13g2_or3_1
Aout_MON_EN_N3 [d_MON_EN_N3] [MON_EN_N3] logic_out_sg13g2_nand2b_1
Aout_MON_EN_N2 [d_MON_EN_N2] [MON_EN_N2] logic_out_sg13g2_nand2_1
Aout_MON_EN_N1 [d_MON_EN_N1] [MON_EN_N1] logic_out_sg13g2_nand2_1
.model logic_out_sg13g2_inv_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=145.8p t_fall=108.8p)
.model logic_out_sg13g2_nand2b_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=157.1p t_fall=208.9p)
.model logic_out_sg13g2_a21oi_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=316.5p t_fall=218.7p)
.model logic_out_sg13g2_o21ai_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=382.1p t_fall=221.3p)
.model logic_out_sg13g2_nor2_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=299.7p t_fall=117.0p)
.model logic_out_sg13g2_nor3_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=470.9p t_fall=122.0p)
.model logic_out_sg13g2_or2_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150.2p t_fall=128.0p)
.model logic_out_sg13g2_or3_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=151.3p t_fall=141.7p)
.model logic_out_sg13g2_nand2_1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=155.6p t_fall=202.5p)
.ends rx_ctrl
