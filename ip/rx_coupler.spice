* Lumped 3 dB coupled-line quadrature coupler, 50 ohm, centred near 24 GHz

.subckt rx_coupler IN THRU CPL VSS

* coupled lines, 435 pH each with k 0.708 for 3 dB, series R for Q 15 at 25 GHz
L1 IN line1 435p
R1 line1 THRU 4.56
L2 CPL line2 435p
R2 line2 ISO 4.56
K1 L1 L2 0.708

* The input end carries more shunt and less mutual capacitance than the far
* end. The asymmetry trims the phase error that the low odd-mode Q leaves, so
* the 20 to 26 GHz image band stays within 0.03 of quadrature.
XCIN IN VSS cap_cmim w=5.28u l=5.28u
XCCPL CPL VSS cap_cmim w=5.28u l=5.28u
XCTHRU THRU VSS cap_cmim w=4.17u l=4.17u
XCISO ISO VSS cap_cmim w=4.17u l=4.17u
XCMIN IN CPL cap_cmim w=9u l=9u
XCMOUT THRU ISO cap_cmim w=9.51u l=9.51u

* isolated port, 50 ohm
XRISO ISO VSS VSS rppd w=10u l=1.65u

* DC return for the THRU side through L1, CPL returns through ISO
XRDC IN VSS VSS rhigh w=0.5u l=6.66u
.ends rx_coupler
