* LO network for one phase, shunt inductor and gate coupling MIMs

.subckt rx_lo LO GI GQ VSS

* 680 pH resonates near 25 GHz with the two gates seen through their MIMs
XL LO VSS VSS rx_ind l=680p q=15 f0=25g cp=10f

* 0.25 pF each against about 30 fF of gate, so 90 % of the LO swing reaches it.
* The bottom plates sit on LO, where the inductor tunes out their parasitic.
XCI GI LO cap_cmim w=12.85u l=12.85u
XCQ GQ LO cap_cmim w=12.85u l=12.85u
.ends rx_lo
