* festoon-rx at its pins: analog part and controller
.subckt festoon_rx RF_IN LO_P LO_N IF_P IF_N TEST_P TEST_N MON IREF
+ RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0
+ TRIM_MAIN2 TRIM_MAIN1 TRIM_MAIN0 TRIM_AUX2 TRIM_AUX1 TRIM_AUX0
+ TRIM_MIXI2 TRIM_MIXI1 TRIM_MIXI0 TRIM_MIXQ2 TRIM_MIXQ1 TRIM_MIXQ0 VDD VSS

XANA RF_IN LO_P LO_N IF_P IF_N TEST_P TEST_N MON IREF
+ MIX_OFF AUX_ON TEST_I TEST_I_N TEST_Q TEST_Q_N
+ MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7
+ MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7
+ TRIM_MAIN2 TRIM_MAIN1 TRIM_MAIN0 TRIM_AUX2 TRIM_AUX1 TRIM_AUX0
+ TRIM_MIXI2 TRIM_MIXI1 TRIM_MIXI0 TRIM_MIXQ2 TRIM_MIXQ1 TRIM_MIXQ0 VDD VSS rx_analog

XCTRL RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0
+ MIX_OFF AUX_ON TEST_I TEST_I_N TEST_Q TEST_Q_N
+ MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7
+ MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7 VDD VSS rx_ctrl

* controller outputs run across the chip to the bias and test blocks
XWMX MIX_OFF VSS cparasitic c=20f
XWAX AUX_ON VSS cparasitic c=20f
XWTI TEST_I VSS cparasitic c=20f
XWTIN TEST_I_N VSS cparasitic c=20f
XWTQ TEST_Q VSS cparasitic c=20f
XWTQN TEST_Q_N VSS cparasitic c=20f
.ends festoon_rx
