* festoon-rx at its pins, with the bench's sources and loads
* Each deck includes one view of the controller after this file.

* levels above the leaf cells
.include $ROOT/ip/rx_core.spice
.include $ROOT/ip/rx_analog.spice
.include $ROOT/ip/festoon_rx.spice
.include $ROOT/bench/lib/iref_source.spice

* settings the decks change with alterparam
.param prf=-40 fdes_ghz=27 image=0 plo=2 lo_on=1
.param fdes={fdes_ghz*1e9}
* low-side LO; the image tone sits 4 GHz below the desired one
.param flo={fdes-2e9} frf={fdes-4e9*image}
.param ptest=-40 ftest1=1.95e9 ftest2=2.05e9 test_tones=0
.param rst_n=1 test_en=0 aux_en=1
* test path: 0 both chains, 1 I only, 2 Q only
.param path=0
.param path_sel1={path == 2 ? 1 : 0} path_sel0={path == 1 ? 1 : 0}
.param mon_sel2=0 mon_sel1=0 mon_sel0=0

* EMF of a source of available power P behind R: sqrt(8 R P)
.param rf_on=1
.param erf={rf_on*sqrt(8*50*1e-3*pow(10, prf/10))}
.param elo={lo_on*sqrt(8*50*1e-3*pow(10, plo/10))}
.param etest={sqrt(8*100*1e-3*pow(10, ptest/10))}

* supply
VDD vdd 0 {vdd}

* RF source, 50 ohm, with a second tone for two-tone runs
.param rf2_on=0 df2=50e6
.param erf2={rf2_on*sqrt(8*50*1e-3*pow(10, prf/10))} frf2={frf+df2}
VRF rf_emf rf_tone2 dc 0 sin(0 {erf} {frf})
VRF2 rf_tone2 0 dc 0 sin(0 {erf2} {frf2})
RRF rf_emf rf_in 50

* LO, a 50 ohm source each side, in antiphase
VLOP lo_p_emf 0 dc 0 sin(0 {elo} {flo} 0 0 0)
VLON lo_n_emf 0 dc 0 sin(0 {elo} {flo} 0 0 180)
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50

* tester, 100 ohm differential at 0 V common mode, one or two tones
VT1P test_p1 0 dc 0 sin(0 {etest/2} {ftest1} 0 0 0) ac {etest/2}
VT2P test_p_emf test_p1 dc 0 sin(0 {test_tones*etest/2} {ftest2} 0 0 0)
VT1N test_n1 0 dc 0 sin(0 {etest/2} {ftest1} 0 0 180) ac {etest/2} 180
VT2N test_n_emf test_n1 dc 0 sin(0 {test_tones*etest/2} {ftest2} 0 0 180)
RTP test_p_emf test_p 50
RTN test_n_emf test_n 50

* IF load, 100 ohm differential; split in two to give the pins a DC path
RLP if_p 0 50
RLN if_n 0 50

* monitor pin load
RMON mon 0 1meg
CMON mon 0 10p

* reference current from its own supply, through an ammeter for the power figure
VDDREF vddref 0 {vdd}
XIREF iref_out vddref 0 iref_source
VMIREF iref_out iref 0

* digital pins, driven through 1 kohm from the bench's logic levels
VRSTN rst_n_d 0 {rst_n*vdd}
VTEN test_en_d 0 {test_en*vdd}
VPS1 path_sel1_d 0 {path_sel1*vdd}
VPS0 path_sel0_d 0 {path_sel0*vdd}
VAUX aux_en_d 0 {aux_en*vdd}
VMS2 mon_sel2_d 0 {mon_sel2*vdd}
VMS1 mon_sel1_d 0 {mon_sel1*vdd}
VMS0 mon_sel0_d 0 {mon_sel0*vdd}
RRSTN rst_n_d rst_n 1k
RTEN test_en_d test_en 1k
RPS1 path_sel1_d path_sel1 1k
RPS0 path_sel0_d path_sel0 1k
RAUX aux_en_d aux_en 1k
RMS2 mon_sel2_d mon_sel2 1k
RMS1 mon_sel1_d mon_sel1 1k
RMS0 mon_sel0_d mon_sel0 1k

* trims at their default code 100
VTRIMHI trim_hi 0 {vdd}
RTM2 trim_hi trim_main2 1k
RTA2 trim_hi trim_aux2 1k
RTI2 trim_hi trim_mixi2 1k
RTQ2 trim_hi trim_mixq2 1k
RTM1 trim_main1 0 1k
RTM0 trim_main0 0 1k
RTA1 trim_aux1 0 1k
RTA0 trim_aux0 0 1k
RTI1 trim_mixi1 0 1k
RTI0 trim_mixi0 0 1k
RTQ1 trim_mixq1 0 1k
RTQ0 trim_mixq0 0 1k

XDUT rf_in lo_p lo_n if_p if_n test_p test_n mon iref
+ rst_n test_en path_sel1 path_sel0 aux_en mon_sel2 mon_sel1 mon_sel0
+ trim_main2 trim_main1 trim_main0 trim_aux2 trim_aux1 trim_aux0
+ trim_mixi2 trim_mixi1 trim_mixi0 trim_mixq2 trim_mixq1 trim_mixq0 vdd 0 festoon_rx
