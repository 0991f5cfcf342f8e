* Single-balanced passive NMOS mixer with gate-bias tees and IF hold capacitors

.subckt rx_mixer RF GP GN VB IFP IFN VSS

* switches, 24 um as 12 fingers of 2 um
XMP IFP GP RF VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMN IFN GN RF VSS sg13_lv_nmos w=24u l=0.13u ng=12

* gate bias, 5 kohm keeps the tee time constant near 1.5 ns with the LO coupling MIM
XRBP VB GP VSS rppd w=0.5u l=9.46u
XRBN VB GN VSS rppd w=0.5u l=9.46u
XCVB VB VSS cap_cmim w=25u l=25u

* IF hold, 0.25 pF
XCHP IFP VSS cap_cmim w=12.85u l=12.85u
XCHN IFN VSS cap_cmim w=12.85u l=12.85u

* DC level with the mixer off, 20 kohm
XRDP IFP VSS VSS rhigh w=0.5u l=6.66u
XRDN IFN VSS VSS rhigh w=0.5u l=6.66u
.ends rx_mixer
