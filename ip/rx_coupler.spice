* Lumped 3 dB coupled-line quadrature coupler, 50 ohm, centred near 24 GHz

.subckt rx_coupler IN THRU CPL VSS

* coupled lines, series R for Q 15 at 25 GHz
L1 IN line1 445.5p
R1 line1 THRU 4.67
L2 CPL line2 445.5p
R2 line2 ISO 4.67
K1 L1 L2 0.669

* The caps are sized with the mixers on THRU and CPL, not 50 ohm loads.
* Each mixer looks like about 35-j50 ohm at RF and its capacitance takes the
* place of most of the shunt C at the THRU end. Against 50 ohm loads the
* balance is worse (image share up to 0.10), so benches must load this cell
* with the mixers.
XCIN IN VSS cap_cmim w=4.04u l=4.04u
XCCPL CPL VSS cap_cmim w=4.04u l=4.04u
XCTHRU THRU VSS cap_cmim w=2.87u l=2.87u
XCISO ISO VSS cap_cmim w=2.87u l=2.87u
XCMIN IN CPL cap_cmim w=9.86u l=9.86u
XCMOUT THRU ISO cap_cmim w=6.54u l=6.54u

* isolated port, 50 ohm
XRISO ISO VSS VSS rppd w=10u l=1.65u

* DC return for THRU through L1, 20 kohm
XRDC IN VSS VSS rhigh w=0.5u l=6.08u
.ends rx_coupler
