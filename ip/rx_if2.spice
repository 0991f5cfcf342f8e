* IF2, MGTR gm stage into the hybrid
.subckt rx_if2 INP INN OUTP OUTN VBM2 VBA1 VBA2 VBA3 VDD VSS
* VBA1 to VBA3 here are IF2's own auxiliary lines (VB2A1 to VB2A3 of the core),
* set by replicas whose drains sit near VDD like these drains.

* main devices
* 1.9 pF couples the input with little loss against the gate, 20 kohm feeds VBM2
* 172 um in 1 um fingers carries 2.45 mA at VBM2. Its replica sits in a loop
* with its drain one PMOS diode below VDD, so it tracks this stage's DIBL.
* Four units of 43 fingers a side, interleaved in the layout
XCMP INP gmp cap_cmim w=36u l=36u
XRMP VBM2 gmp VSS rppd w=0.5u l=39.1u
XMMP1 OUTP gmp VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMP2 OUTP gmp VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMP3 OUTP gmp VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMP4 OUTP gmp VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XCMN INN gmn cap_cmim w=36u l=36u
XRMN VBM2 gmn VSS rppd w=0.5u l=39.1u
XMMN1 OUTN gmn VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMN2 OUTN gmn VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMN3 OUTN gmn VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43
XMMN4 OUTN gmn VSS VSS sg13_lv_nmos w=43u l=0.13u ng=43

* auxiliary devices, P input
* Each gets its own 0.22 pF, far above its few fF of gate, and its own 20 kohm
* rppd, whose time constant with the coupling MIM sits far below the IF.
* Drains cross to the opposite output, as in IF1. The large drain swing already
* cancels most of the main device's static gm3, so these stay small.
XCA1P INP ga1p cap_cmim w=12u l=12u
XRA1P VBA1 ga1p VSS rppd w=0.5u l=39.1u
* 3 units of 1 finger
XMA1P1 OUTN ga1p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA1P2 OUTN ga1p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA1P3 OUTN ga1p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCA2P INP ga2p cap_cmim w=12u l=12u
XRA2P VBA2 ga2p VSS rppd w=0.5u l=39.1u
* 3 units of 3 fingers
XMA2P1 OUTN ga2p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMA2P2 OUTN ga2p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMA2P3 OUTN ga2p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XCA3P INP ga3p cap_cmim w=12u l=12u
XRA3P VBA3 ga3p VSS rppd w=0.5u l=39.1u
* 3 units of 7 fingers
XMA3P1 OUTN ga3p VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7
XMA3P2 OUTN ga3p VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7
XMA3P3 OUTN ga3p VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7

* auxiliary devices, N input
XCA1N INN ga1n cap_cmim w=12u l=12u
XRA1N VBA1 ga1n VSS rppd w=0.5u l=39.1u
XMA1N1 OUTP ga1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA1N2 OUTP ga1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA1N3 OUTP ga1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCA2N INN ga2n cap_cmim w=12u l=12u
XRA2N VBA2 ga2n VSS rppd w=0.5u l=39.1u
XMA2N1 OUTP ga2n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMA2N2 OUTP ga2n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMA2N3 OUTP ga2n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XCA3N INN ga3n cap_cmim w=12u l=12u
XRA3N VBA3 ga3n VSS rppd w=0.5u l=39.1u
XMA3N1 OUTP ga3n VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7
XMA3N2 OUTP ga3n VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7
XMA3N3 OUTP ga3n VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7

* tank capacitors
* With the 6.5 nH chokes of rx_ifload and the drawn core's 0.16 pF of wiring on
* each output, 0.54 pF puts the load's peak near 2 GHz with a loaded Q of 1.4
* against the 100 ohm hybrid port. Tuned with IF1 for the flattest chain
* from 1.85 to 2.15 GHz.
XCTP OUTP VSS cap_cmim w=19u l=19u
XCTN OUTN VSS cap_cmim w=19u l=19u
.ends rx_if2
