* festoon-rx test injection switches and bias monitor mux
.subckt rx_testpath TESTP TESTN IIP IIN QIP QIN TEST_I TEST_I_N TEST_Q TEST_Q_N
+ MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7
+ MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7
+ VBM VBA1 VBA2 VBA3 VBC VBMI VBMQ MON VDD VSS

* IF injection, I path
* The IF node sits at 0 V, so the NMOS alone carries the tone: 30 um in
* 5 um fingers gives about 25 ohm at slow_cold and 40 fF on the node.
XNIP TESTP TEST_I IIP VSS sg13_lv_nmos w=30u l=0.13u ng=6
XPIP TESTP TEST_I_N IIP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNIN TESTN TEST_I IIN VSS sg13_lv_nmos w=30u l=0.13u ng=6
XPIN TESTN TEST_I_N IIN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* IF injection, Q path
XNQP TESTP TEST_Q QIP VSS sg13_lv_nmos w=30u l=0.13u ng=6
XPQP TESTP TEST_Q_N QIP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNQN TESTN TEST_Q QIN VSS sg13_lv_nmos w=30u l=0.13u ng=6
XPQN TESTN TEST_Q_N QIN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* monitor mux
* Near mid-rail at slow_cold both devices of a gate are close to threshold.
* These widths keep the on-resistance near 2 kohm there, so the 1 Mohm load
* costs about 1 mV, while the seven open gates leak a few nA at most.
XNM1 VBM MON_EN1 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM1 VBM MON_EN_N1 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM2 VBA1 MON_EN2 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM2 VBA1 MON_EN_N2 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM3 VBA2 MON_EN3 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM3 VBA2 MON_EN_N3 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM4 VBA3 MON_EN4 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM4 VBA3 MON_EN_N4 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM5 VBC MON_EN5 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM5 VBC MON_EN_N5 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM6 VBMI MON_EN6 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM6 VBMI MON_EN_N6 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
XNM7 VBMQ MON_EN7 MON VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPM7 VBMQ MON_EN_N7 MON VDD sg13_lv_pmos w=32u l=0.13u ng=8
.ends rx_testpath
