* IF1, tuned-cascode MGTR stage
.subckt rx_if1 INP INN OUTP OUTN TRAP TRAPR VBM VBA1 VBA2 VBA3 VBC VDD VSS

* main devices
* 125 um in 1 um fingers carries 1.08 mA at VBM, the density of the bias
* replica, which sits at this stage's drain voltage under its own cascode
* Five units of 25 fingers a side, interleaved in the layout. The kit draws
* one length and threshold shift per instance, so units average like drawn fingers.
* 1.9 pF couples the input with little loss against the 0.2 pF gate, 20 kohm feeds VBM
XCMP INP gmp cap_cmim w=36u l=36u
XRMP VBM gmp VSS rppd w=0.5u l=39.1u
XMMP1 sp gmp VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMP2 sp gmp VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMP3 sp gmp VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMP4 sp gmp VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMP5 sp gmp VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XCMN INN gmn cap_cmim w=36u l=36u
XRMN VBM gmn VSS rppd w=0.5u l=39.1u
XMMN1 sn gmn VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMN2 sn gmn VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMN3 sn gmn VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMN4 sn gmn VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25
XMMN5 sn gmn VSS VSS sg13_lv_nmos w=25u l=0.13u ng=25

* auxiliary devices, P input
* Each gets its own 0.22 pF, far above its few fF of gate, and its own 20 kohm
* rppd, whose time constant with the coupling MIM sits far below the IF.
* The drains go to the opposite side. At 10 uA/um the main device still has a
* positive gm3 in this kit, so the subthreshold auxiliaries must subtract theirs.
* Widths cancel the third-order term left in circuit, not the static gm3.
* Each device is split into units of whole 1 um fingers, so the per-instance
* length draw averages over its units as it does for the main devices.
XCA1P INP ga1p cap_cmim w=12u l=12u
XRA1P VBA1 ga1p VSS rppd w=0.5u l=39.1u
* 3 units of 5 fingers
XMA1P1 sn ga1p VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMA1P2 sn ga1p VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMA1P3 sn ga1p VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XCA2P INP ga2p cap_cmim w=12u l=12u
XRA2P VBA2 ga2p VSS rppd w=0.5u l=39.1u
* 3 units of 4 fingers
XMA2P1 sn ga2p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA2P2 sn ga2p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA2P3 sn ga2p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XCA3P INP ga3p cap_cmim w=12u l=12u
XRA3P VBA3 ga3p VSS rppd w=0.5u l=39.1u
* 2 units of 4 fingers
XMA3P1 sn ga3p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA3P2 sn ga3p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4

* auxiliary devices, N input
XCA1N INN ga1n cap_cmim w=12u l=12u
XRA1N VBA1 ga1n VSS rppd w=0.5u l=39.1u
XMA1N1 sp ga1n VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMA1N2 sp ga1n VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMA1N3 sp ga1n VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XCA2N INN ga2n cap_cmim w=12u l=12u
XRA2N VBA2 ga2n VSS rppd w=0.5u l=39.1u
XMA2N1 sp ga2n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA2N2 sp ga2n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA2N3 sp ga2n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XCA3N INN ga3n cap_cmim w=12u l=12u
XRA3N VBA3 ga3n VSS rppd w=0.5u l=39.1u
XMA3N1 sp ga3n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMA3N2 sp ga3n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4

* cascode
* 200 um sits at 5 uA/um, so VBC = 0.85 V leaves the main device 0.16 V over VDSAT,
* at 1.08 V too, because VBC does not follow the supply
XMCP OUTP VBC sp VSS sg13_lv_nmos w=200u l=0.13u ng=200
XMCN OUTN VBC sn VSS sg13_lv_nmos w=200u l=0.13u ng=200
* 4 pF right at the gates, with no series resistor, holds VBC at AC ground
XCBC VBC VSS cap_cmim w=52u l=52u

* tank
* The 8.6 nH coils sit outside the core, in rx_ifload, between VDD and the outputs.
* 380 ohm de-Q brings the side to about 290 ohm with the 8.6 nH coil's own loss,
* a loaded Q near 2.7, for gain at the slow corners. It costs passband flatness, which IF2's low peak only
* partly offsets.
XRQP VDD OUTP VSS rppd w=2u l=2.65u
XRQN VDD OUTN VSS rppd w=2u l=2.65u

* common-mode trap near 4 GHz
* The IF2 gates see this node. Left at the tank's capacitive common-mode
* impedance, the second harmonic here mixes with the tones in IF2 and adds a
* reactive IM3 that no auxiliary can cancel. The trap makes that impedance about
* 65 ohm and nearly real from 3.9 to 4.1 GHz, so what is left can be cancelled.
* The 0.2 pF pair also tunes the differential tank. Retune the trap inductor
* and the 30 ohm damping together.
XCTP OUTP TRAP cap_cmim w=11.5u l=11.5u
XCTN OUTN TRAP cap_cmim w=11.5u l=11.5u
* trap coil in rx_ifload, from TRAP to TRAPR
XRT TRAPR VSS VSS rppd w=10u l=0.88u
.ends rx_if1
