* Lumped 3 dB coupled-line quadrature coupler, fitted to the mixer loads

.subckt rx_coupler IN THRU CPL VSS

* coupled lines, series R for Q 15 at 25 GHz
L1 IN line1 341.5p
R1 line1 THRU 3.58
L2 CPL line2 341.5p
R2 line2 ISO 3.58
K1 L1 L2 0.576

* The values were fitted with the mixers on THRU and CPL, not 50 ohm loads,
* using a two-sideband model of the mixers taken from the rf bench. About a
* third of each mixer's RF current comes back at the other sideband, so a
* fixed load impedance does not predict the balance. Against 50 ohm loads
* the split is unbalanced, so benches must load this cell with the mixers.

* end caps 14, 83, 28 and 98 fF, cross caps 270 and 52 fF
XCIN IN VSS cap_cmim w=3.02u l=3.02u
XCCPL CPL VSS cap_cmim w=7.39u l=7.39u
XCTHRU THRU VSS cap_cmim w=4.24u l=4.24u
XCISO ISO VSS cap_cmim w=8.04u l=8.04u
XCMIN IN CPL cap_cmim w=13.36u l=13.36u
XCMOUT THRU ISO cap_cmim w=5.83u l=5.83u

* isolated port, about 25 ohm
* The low termination keeps the image-band I/Q ratio flat from 20 to 26 GHz and
* over the MIM corners. The other values assume it: 50 ohm here costs about
* 9 dB of image rejection. It was 31 ohm on the schematic and came down with
* the drawn core's wiring, for the 20 GHz image.
XRISO ISO VSS VSS rppd w=20u l=1.6u

* DC return for THRU through L1, 20 kohm
XRDC IN VSS VSS rhigh w=0.5u l=6.08u
.ends rx_coupler
