* Analog part of festoon-rx: every block but the controller
.subckt rx_analog RF_IN LO_P LO_N IF_P IF_N TEST_P TEST_N MON IREF
+ MIX_OFF AUX_ON TEST_I TEST_I_N TEST_Q TEST_Q_N
+ MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7
+ MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7
+ TM2 TM1 TM0 TA2 TA1 TA0 TI2 TI1 TI0 TQ2 TQ1 TQ0 VDD VSS

* RF split and LO
XCPL RF_IN RFI RFQ VSS rx_coupler
XLOP LO_P GIP GQP VSS rx_lo
XLON LO_N GIN GQN VSS rx_lo

* mixers and IF stages
XCORE RFI RFQ GIP GIN GQP GQN VBMI VBMQ VBM VBM2 VBA1 VBA2 VBA3 VB2A1 VB2A2 VB2A3 VBC
+ IIP IIN QIP QIN M1IP M1IN M1QP M1QN TRAPI TRAPRI TRAPQ TRAPRQ OIP OIN OQP OQN VDD VSS rx_core
XLOAD M1IP M1IN TRAPI TRAPRI OIP OIN M1QP M1QN TRAPQ TRAPRQ OQP OQN VDD VSS rx_ifload

* IF combining
* With the low-side LO, Q leads I at the IF for the desired tone. The hybrid
* adds its QP input lagging its IP input, so Q goes to IP to keep the upper sideband.
XHYB OQP OQN OIP OIN IF_P IF_N VSS rx_hybrid

* bias and test
XBIAS IREF VBM VBM2 VBA1 VBA2 VBA3 VB2A1 VB2A2 VB2A3 VBC VBMI VBMQ AUX_ON MIX_OFF
+ TM2 TM1 TM0 TA2 TA1 TA0 TI2 TI1 TI0 TQ2 TQ1 TQ0 VDD VSS rx_bias
XTEST TEST_P TEST_N IIP IIN QIP QIN TEST_I TEST_I_N TEST_Q TEST_Q_N
+ MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7
+ MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7
+ VBM VBA1 VBA2 VBA3 VBC VBMI VBMQ MON VDD VSS rx_testpath

* estimated wire loads between blocks
XWRFI RFI VSS cparasitic c=8f
XWRFQ RFQ VSS cparasitic c=8f
XWGIP GIP VSS cparasitic c=10f
XWGIN GIN VSS cparasitic c=10f
XWGQP GQP VSS cparasitic c=10f
XWGQN GQN VSS cparasitic c=10f
XWOIP OIP VSS cparasitic c=20f
XWOIN OIN VSS cparasitic c=20f
XWOQP OQP VSS cparasitic c=20f
XWOQN OQN VSS cparasitic c=20f
XWVBM VBM VSS cparasitic c=30f
XWVB2 VBM2 VSS cparasitic c=30f
XWVA1 VBA1 VSS cparasitic c=30f
XWVA2 VBA2 VSS cparasitic c=30f
XWVA3 VBA3 VSS cparasitic c=30f
XWVB21 VB2A1 VSS cparasitic c=30f
XWVB22 VB2A2 VSS cparasitic c=30f
XWVB23 VB2A3 VSS cparasitic c=30f
XWVBC VBC VSS cparasitic c=30f
XWVMI VBMI VSS cparasitic c=30f
XWVMQ VBMQ VSS cparasitic c=30f
XWMON MON VSS cparasitic c=50f
.ends rx_analog
