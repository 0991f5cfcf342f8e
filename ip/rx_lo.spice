* LO input network for one phase, shunt inductor and gate coupling capacitors

.subckt rx_lo LO GI GQ VSS

* tunes two switch gates through their coupling MIMs near 25 GHz
XL LO VSS VSS rx_ind l=680p q=15 f0=25g cp=10f

* coupling to the I and Q switch gates, 0.25 pF against about 30 fF of gate
XCI LO GI cap_cmim w=12.85u l=12.85u
XCQ LO GQ cap_cmim w=12.85u l=12.85u
.ends rx_lo
