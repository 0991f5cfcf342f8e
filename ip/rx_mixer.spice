* Single-balanced passive NMOS mixer with gate-bias tees and IF hold capacitors

.subckt rx_mixer RF GP GN VB IFP IFN VSS

* switches, 24 um a side as four units of three 2 um fingers
XMP1 IFP GP RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP2 IFP GP RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP3 IFP GP RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP4 IFP GP RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMN1 IFN GN RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMN2 IFN GN RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMN3 IFN GN RF VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMN4 IFN GN RF VSS sg13_lv_nmos w=6u l=0.13u ng=3

* gate bias, 5 kohm settles the tee in about 1.5 ns with the LO coupling MIM
XRBP VB GP VSS rppd w=0.5u l=9.57u
XRBN VB GN VSS rppd w=0.5u l=9.57u
XCVB VB VSS cap_cmim w=25u l=25u

* IF hold, 0.15 pF
* A larger hold cap pulls the 2-path band below the 2 GHz IF. The drawn core
* adds about 53 fF of wiring here, so 0.15 pF keeps the node's total near the
* 0.2 pF of the schematic design, where the coupler was fitted.
XCHP IFP VSS cap_cmim w=10u l=10u
XCHN IFN VSS cap_cmim w=10u l=10u

* DC level with the mixer off, 20 kohm
XRDP IFP VSS VSS rhigh w=0.5u l=6.08u
XRDN IFN VSS VSS rhigh w=0.5u l=6.08u
.ends rx_mixer
