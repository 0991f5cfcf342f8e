* festoon-rx bias generator
.subckt rx_bias IREF VBM VBM2 VBA1 VBA2 VBA3 VB2A1 VB2A2 VB2A3 VBC VBMI VBMQ AUX_ON MIX_OFF
+ TM2 TM1 TM0 TA2 TA1 TA0 TI2 TI1 TI0 TQ2 TQ1 TQ0 VDD VSS

* reference input
* 40/2 in four units keeps the IREF pin near 0.4 V, far below VDD at slow_cold
XMREF1 IREF IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XMREF2 IREF IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XMREF3 IREF IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XMREF4 IREF IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
* IREF share of the main current, 1.1 x 50 uA
* IREF holds the current over corners. The constant-gm share below adds the
* rise with temperature that slow_hot needs, and more of it would starve
* slow_cold, where that cell carries 0.7 of its current.
XMIS1 mis_d IREF VSS VSS sg13_lv_nmos w=11u l=2u ng=5
XMIS2 mis_d IREF VSS VSS sg13_lv_nmos w=11u l=2u ng=5
XMIS3 mis_d IREF VSS VSS sg13_lv_nmos w=11u l=2u ng=5
XMIS4 mis_d IREF VSS VSS sg13_lv_nmos w=11u l=2u ng=5
XCIS psum VCN mis_d VSS sg13_lv_nmos w=40u l=0.5u ng=20
* start-up sense sink, about 1 uA
XMSU start_x IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* sink cascode bias
* Even at L = 2 um an NMOS sink gains 5 to 8 % of current per 0.25 V of drain in
* this kit, and psum follows VDD. The cascodes hold the sinks near 0.3 V instead.
* VCN is fed from IREF alone. Fed from psum, it would let psum hold itself off.
XMCN cn_p IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XPCD cn_p cn_p VDD VDD sg13_lv_pmos w=5u l=1u ng=5
XPCN VCN cn_p VDD VDD sg13_lv_pmos w=5u l=1u ng=5
* A diode at the reference's density under one at the cascodes' 2 uA/um puts
* every cascoded sink at the IREF pin's drain voltage.
XNCN1 VCN VCN cn_m VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
XNCN2 cn_m cn_m VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* constant-gm cell, 20 uA a branch
* 1:1 mirror, long for matching and output resistance
XPC1A cg_p cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC1B cg_p cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC1C cg_p cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC1D cg_p cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC2A cg_n cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC2B cg_n cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC2C cg_n cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XPC2D cg_n cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
* K = 4, both sides at L = 1 um for a quarter of the offset of the 0.5 um cell
XNC1A cg_n cg_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNC1B cg_n cg_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNC1C cg_n cg_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNC1D cg_n cg_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNC2A cg_c cg_n cg_s VSS sg13_lv_nmos w=8u l=1u ng=4
XNC2B cg_c cg_n cg_s VSS sg13_lv_nmos w=8u l=1u ng=4
XNC2C cg_c cg_n cg_s VSS sg13_lv_nmos w=8u l=1u ng=4
XNC2D cg_c cg_n cg_s VSS sg13_lv_nmos w=8u l=1u ng=4
XCC2 cg_p VCN cg_c VSS sg13_lv_nmos w=10u l=0.5u ng=5
* about 3.4 kohm, sets 20 uA with NC2 cascoded
XRC cg_s VSS VSS rppd w=0.5u l=6.5u
* constant-gm share of the main current, 2 x 20 uA
XNCS1 ncs_d cg_n VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XNCS2 ncs_d cg_n VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XNCS3 ncs_d cg_n VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XNCS4 ncs_d cg_n VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XCCS psum VCN ncs_d VSS sg13_lv_nmos w=10u l=0.5u ng=5

* start-up
* senses a quarter of the cell current against the 1 uA sink
XPST start_x cg_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4
* weak injector into the cell, off once start_x is high
XPSI cg_n start_x VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* summing mirror, 1 uA a finger
XPSUM1 psum psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20
XPSUM2 psum psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20
XPSUM3 psum psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20
XPSUM4 psum psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20
XPSUM5 psum psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20

* main trim, 0.76 fixed plus 0.06, 0.12 and 0.24 switched, three times psum's width at code 100
XPM1 VBM psum VDD VDD sg13_lv_pmos w=57u l=1u ng=57
XPM2 VBM psum VDD VDD sg13_lv_pmos w=57u l=1u ng=57
XPM3 VBM psum VDD VDD sg13_lv_pmos w=57u l=1u ng=57
XPM4 VBM psum VDD VDD sg13_lv_pmos w=57u l=1u ng=57
XPM0A VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM0B VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM0C VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM0D VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM0E VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM0F VBM psum main0 VDD sg13_lv_pmos w=3u l=1u ng=3
XPM1A VBM psum main1 VDD sg13_lv_pmos w=9u l=1u ng=9
XPM1B VBM psum main1 VDD sg13_lv_pmos w=9u l=1u ng=9
XPM1C VBM psum main1 VDD sg13_lv_pmos w=9u l=1u ng=9
XPM1D VBM psum main1 VDD sg13_lv_pmos w=9u l=1u ng=9
XPM2A VBM psum main2 VDD sg13_lv_pmos w=18u l=1u ng=18
XPM2B VBM psum main2 VDD sg13_lv_pmos w=18u l=1u ng=18
XPM2C VBM psum main2 VDD sg13_lv_pmos w=18u l=1u ng=18
XPM2D VBM psum main2 VDD sg13_lv_pmos w=18u l=1u ng=18
* source switches twice the width of both legs they feed
XSM0 main0 tm0_n VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8
XSM1 main1 tm1_n VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16
XSM2 main2 tm2_n VDD VDD sg13_lv_pmos w=192u l=0.13u ng=32

* main replica, cascoded like IF1
* 36 units of 1 um at IF1's density (125 um at 1.06 mA), so each unit draws its
* own length and threshold like IF1's units. The cascode on VBC sets the replica's
* drain where IF1's main drain sits, so the DIBL of the two stays matched.
XNREP1 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP2 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP3 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP4 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP5 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP6 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP7 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP8 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP9 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP10 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP11 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP12 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP13 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP14 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP15 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP16 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP17 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP18 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP19 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP20 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP21 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP22 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP23 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP24 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP25 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP26 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP27 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP28 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP29 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP30 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP31 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP32 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP33 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP34 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP35 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNREP36 rep_s VBM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 60 um at IF1's cascode density, 5 uA/um
XNRC1 VBM VBC rep_s VSS sg13_lv_nmos w=15u l=0.13u ng=15
XNRC2 VBM VBC rep_s VSS sg13_lv_nmos w=15u l=0.13u ng=15
XNRC3 VBM VBC rep_s VSS sg13_lv_nmos w=15u l=0.13u ng=15
XNRC4 VBM VBC rep_s VSS sg13_lv_nmos w=15u l=0.13u ng=15
XCM VBM VSS cap_cmim w=30u l=30u

* IF2 main bias, a loop on a replica at IF2's drain voltage
* IF2's drains sit at VDD, where DIBL moves their current about 5 % per 0.1 V.
* The replica's drain sits one PMOS diode below VDD, so it follows the supply as
* IF2's does. A copy of about a third of its current is held equal to the
* reference legs at VBM2.
* reference legs, 100 uA at code 100 with the main trim
XPB21 VBM2 psum VDD VDD sg13_lv_pmos w=19u l=1u ng=19
XPB22 VBM2 psum VDD VDD sg13_lv_pmos w=19u l=1u ng=19
XPB23 VBM2 psum VDD VDD sg13_lv_pmos w=19u l=1u ng=19
XPB24 VBM2 psum VDD VDD sg13_lv_pmos w=19u l=1u ng=19
XPB20A VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB20B VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB20C VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB20D VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB20E VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB20F VBM2 psum main0 VDD sg13_lv_pmos w=1u l=1u ng=1
XPB21A VBM2 psum main1 VDD sg13_lv_pmos w=3u l=1u ng=3
XPB21B VBM2 psum main1 VDD sg13_lv_pmos w=3u l=1u ng=3
XPB21C VBM2 psum main1 VDD sg13_lv_pmos w=3u l=1u ng=3
XPB21D VBM2 psum main1 VDD sg13_lv_pmos w=3u l=1u ng=3
XPB22A VBM2 psum main2 VDD sg13_lv_pmos w=6u l=1u ng=6
XPB22B VBM2 psum main2 VDD sg13_lv_pmos w=6u l=1u ng=6
XPB22C VBM2 psum main2 VDD sg13_lv_pmos w=6u l=1u ng=6
XPB22D VBM2 psum main2 VDD sg13_lv_pmos w=6u l=1u ng=6
* replica, 32 units of 1 um
XNRB1 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB2 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB3 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB4 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB5 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB6 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB7 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB8 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB9 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB10 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB11 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB12 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB13 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB14 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB15 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB16 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB17 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB18 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB19 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB20 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB21 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB22 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB23 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB24 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB25 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB26 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB27 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB28 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB29 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB30 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB31 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRB32 rep2_d VBM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* drain load and copy, 116 to 28 um sets IF2's 2.45 mA at tt
XPRBA rep2_d rep2_d VDD VDD sg13_lv_pmos w=29u l=0.5u ng=29
XPRBB rep2_d rep2_d VDD VDD sg13_lv_pmos w=29u l=0.5u ng=29
XPRBC rep2_d rep2_d VDD VDD sg13_lv_pmos w=29u l=0.5u ng=29
XPRBD rep2_d rep2_d VDD VDD sg13_lv_pmos w=29u l=0.5u ng=29
XPCBA cpy2 rep2_d VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
XPCBB cpy2 rep2_d VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
XPCBC cpy2 rep2_d VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
XPCBD cpy2 rep2_d VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
* copy returned against the reference at VBM2
XNCBA cpy2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNCBB cpy2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNCBC cpy2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNCBD cpy2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNSBA VBM2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNSBB VBM2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNSBC VBM2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XNSBD VBM2 cpy2 VSS VSS sg13_lv_nmos w=20u l=1u ng=10
* 3.7 pF sets the loop's dominant pole far below the copy's poles
XCM2 VBM2 VSS cap_cmim w=50u l=50u

* auxiliary master, mirrored from the replica
* 0.5 um fingers in every leg so that the 0.40, 0.15, 0.30 and 0.60 steps match
XNA auxc VBM auxb VSS sg13_lv_nmos w=4u l=0.13u ng=8
XNA0 auxc VBM aux0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
XNA1 auxc VBM aux1 VSS sg13_lv_nmos w=3u l=0.13u ng=6
XNA2 auxc VBM aux2 VSS sg13_lv_nmos w=6u l=0.13u ng=12
* The master's drain moved with VDD and took every auxiliary current 25 % up
* from 1.08 to 1.32 V. The cascode on VBC holds it where the main replica's
* drain sits, so the master keeps the main replica's density. 20 um, 5 uA/um
XNAC VPAUX VBC auxc VSS sg13_lv_nmos w=20u l=0.13u ng=20
* source switches eight times the leg width, the fixed leg's always on
XSA auxb VDD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
XSA0 aux0 TA0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
XSA1 aux1 TA1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XSA2 aux2 TA2 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12
* 37 um, down from 50 um when the cascode took a quarter of the master's
* current, so every auxiliary keeps its tuned current at tt
XPAUX VPAUX VPAUX VDD VDD sg13_lv_pmos w=37u l=0.5u ng=37

* IF1 auxiliary replicas, diodes near IF1's auxiliary drain voltage
* legs of the master's PMOS, 12, 6 and 4 uA
XPA1 VBA1 VPAUX VDD VDD sg13_lv_pmos w=6u l=0.5u ng=6
XPA2 VBA2 VPAUX VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
XPA3 VBA3 VPAUX VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
* 0.96, 0.34 and 0.11 uA/um, at the finger widths that give them
XNR1A VBA1 VBA1 VSS VSS sg13_lv_nmos w=6.24u l=0.13u ng=6
XNR1B VBA1 VBA1 VSS VSS sg13_lv_nmos w=6.24u l=0.13u ng=6
XNR2A VBA2 VBA2 VSS VSS sg13_lv_nmos w=8.82u l=0.13u ng=9
XNR2B VBA2 VBA2 VSS VSS sg13_lv_nmos w=8.82u l=0.13u ng=9
XNR3A VBA3 VBA3 VSS VSS sg13_lv_nmos w=9.09u l=0.13u ng=9
XNR3B VBA3 VBA3 VSS VSS sg13_lv_nmos w=9.09u l=0.13u ng=9
XNR3C VBA3 VBA3 VSS VSS sg13_lv_nmos w=9.09u l=0.13u ng=9
XNR3D VBA3 VBA3 VSS VSS sg13_lv_nmos w=9.09u l=0.13u ng=9
* pull-downs, a few mV against the replica current
XOFF1 VBA1 aux_off VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XOFF2 VBA2 aux_off VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XOFF3 VBA3 aux_off VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCA1 VBA1 VSS cap_cmim w=30u l=30u
XCA2 VBA2 VSS cap_cmim w=30u l=30u
XCA3 VBA3 VSS cap_cmim w=30u l=30u

* IF2 auxiliary lines, a loop each as for VBM2
* IF2's auxiliary drains sit at VDD, and in subthreshold DIBL moves their
* current about 10 % per 0.1 V of drain. Each replica is four IF2 auxiliary
* devices, an instance each, with its drain held one PMOS diode below VDD. A 1:1
* copy of its current is held equal to the reference legs at VB2Ax. The
* pull-downs are four times IF1's, against four times the reference.
* Each loop runs four devices' current, about 230 uA for the three, because the
* replica's own threshold draw sets most of the line's spread and only its area
* reduces it. 5.6 pF a line keeps the loop's unity gain where a single device's
* loop had it on 1.4 pF.
* The kit's 2 nm length draw moves one L 0.13 um instance's subthreshold current
* by 5 to 6 % at slow_cold, so the replicas keep two to four instances. That is
* small beside each replica's threshold draw, which only area reduces. Mirrors
* and legs at L 0.5 um and longer are one instance each, where the same draw
* moves a diode by 0.3 mV at most.
* VB2A1, reference legs, four times the device's current
XPR1 VB2A1 VPAUX VDD VDD sg13_lv_pmos w=8.72u l=0.5u ng=8
* replica, four of IF2's first auxiliary
XNX1A rep21_d VB2A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XNX1B rep21_d VB2A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XNX1C rep21_d VB2A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XNX1D rep21_d VB2A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* drain diode and 1:1 copy, L 1 um for matching
XPD1 rep21_d rep21_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XPK1 cpy21 rep21_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
* copy returned 1:1 against the reference
XNK1 cpy21 cpy21 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XNS1 VB2A1 cpy21 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XOFF21 VB2A1 aux_off VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC2A1 VB2A1 VSS cap_cmim w=60u l=60u

* VB2A2, reference legs, four times the device's current
XPR2 VB2A2 VPAUX VDD VDD sg13_lv_pmos w=10u l=0.5u ng=8
* replica, four of IF2's second auxiliary
XNX2A rep22_d VB2A2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9
XNX2B rep22_d VB2A2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9
XNX2C rep22_d VB2A2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9
XNX2D rep22_d VB2A2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9
* drain diode and 1:1 copy, L 1 um for matching
XPD2 rep22_d rep22_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XPK2 cpy22 rep22_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
* copy returned 1:1 against the reference
XNK2 cpy22 cpy22 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XNS2 VB2A2 cpy22 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XOFF22 VB2A2 aux_off VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC2A2 VB2A2 VSS cap_cmim w=60u l=60u

* VB2A3, reference legs, four times the device's current
XPR3 VB2A3 VPAUX VDD VDD sg13_lv_pmos w=8.08u l=0.5u ng=8
* replica, four of IF2's third auxiliary
XNX3A rep23_d VB2A3 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=21
XNX3B rep23_d VB2A3 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=21
XNX3C rep23_d VB2A3 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=21
XNX3D rep23_d VB2A3 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=21
* drain diode and 1:1 copy, L 1 um for matching
XPD3 rep23_d rep23_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XPK3 cpy23 rep23_d VDD VDD sg13_lv_pmos w=16u l=1u ng=8
* copy returned 1:1 against the reference
XNK3 cpy23 cpy23 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XNS3 VB2A3 cpy23 VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XOFF23 VB2A3 aux_off VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC2A3 VB2A3 VSS cap_cmim w=60u l=60u

* cascode bias, 20 uA
XPCAS VBC psum VDD VDD sg13_lv_pmos w=20u l=1u ng=20
* 0.3 V above a main-density diode
XRCAS VBC cas_d VSS rppd w=0.5u l=30u
XNCAS cas_d cas_d VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* mixer I bias, 4 uA
XPMI VBMI psum VDD VDD sg13_lv_pmos w=4u l=1u ng=4
* 0.37 V at this density, the string adds 80 mV at code 100
XNMI VBMI VBMI mixi_s VSS sg13_lv_nmos w=18u l=0.13u ng=18
* Segments sit below the diode so that the switches see full gate drive.
* The diode's body effect adds about a quarter to each IR step.
XRI0 mixi_s mixi_1 VSS rppd w=0.5u l=8.6u
XRI1 mixi_1 mixi_2 VSS rppd w=0.5u l=17.2u
XRI2 mixi_2 VSS VSS rppd w=0.5u l=34.4u
XSI0 mixi_s ti0_n mixi_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSI1 mixi_1 ti1_n mixi_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSI2 mixi_2 ti2_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOFFI VBMI MIX_OFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCMI VBMI VSS cap_cmim w=30u l=30u

* mixer Q bias, same as I
XPMQ VBMQ psum VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XNMQ VBMQ VBMQ mixq_s VSS sg13_lv_nmos w=18u l=0.13u ng=18
XRQ0 mixq_s mixq_1 VSS rppd w=0.5u l=8.6u
XRQ1 mixq_1 mixq_2 VSS rppd w=0.5u l=17.2u
XRQ2 mixq_2 VSS VSS rppd w=0.5u l=34.4u
XSQ0 mixq_s tq0_n mixq_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSQ1 mixq_1 tq1_n mixq_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSQ2 mixq_2 tq2_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOFFQ VBMQ MIX_OFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCMQ VBMQ VSS cap_cmim w=30u l=30u

* local inverters, static
XIPM0 tm0_n TM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINM0 tm0_n TM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPM1 tm1_n TM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINM1 tm1_n TM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPM2 tm2_n TM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINM2 tm2_n TM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPI0 ti0_n TI0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINI0 ti0_n TI0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPI1 ti1_n TI1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINI1 ti1_n TI1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPI2 ti2_n TI2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINI2 ti2_n TI2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPQ0 tq0_n TQ0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINQ0 tq0_n TQ0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPQ1 tq1_n TQ1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINQ1 tq1_n TQ1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPQ2 tq2_n TQ2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XINQ2 tq2_n TQ2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPA aux_off AUX_ON VDD VDD sg13_lv_pmos w=1u l=0.13u
XINA aux_off AUX_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends rx_bias
