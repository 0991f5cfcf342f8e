* IF quadrature hybrid, coupled-inductor form, one coupler per side
.subckt rx_hybrid IP IN QP QN OUTP OUTN VSS

* DC blocks
* 8 pF keeps the series reactance near 10 ohm at 2 GHz against the 100 ohm port
XCBIP IP ip1 cap_cmim w=73u l=73u
XCBIN IN in1 cap_cmim w=73u l=73u
XCBQP QP qp1 cap_cmim w=73u l=73u
XCBQN QN qn1 cap_cmim w=73u l=73u

* coupled coils, P side
* L 9.8 nH and k 0.8 with 470 fF across the ends give a 3 dB quadrature split at 100 ohm
* a side, 2 GHz. Series R is the winding loss for Q 12 at 2 GHz.
LAP ip1 ap1 9.76n
RAP ap1 op1 10.2
LBP iso_p bp1 9.76n
RBP bp1 qp1 10.2
KP LAP LBP 0.8
XCMP1 ip1 iso_p cap_cmim w=17.5u l=17.5u
XCMP2 op1 qp1 cap_cmim w=17.5u l=17.5u
XCGP1 ip1 VSS cap_cmim w=8.3u l=8.3u
XCGP2 op1 VSS cap_cmim w=8.3u l=8.3u
XCGP3 qp1 VSS cap_cmim w=8.3u l=8.3u
XCGP4 iso_p VSS cap_cmim w=8.3u l=8.3u

* coupled coils, N side
LAN in1 an1 9.76n
RAN an1 on1 10.2
LBN iso_n bn1 9.76n
RBN bn1 qn1 10.2
KN LAN LBN 0.8
XCMN1 in1 iso_n cap_cmim w=17.5u l=17.5u
XCMN2 on1 qn1 cap_cmim w=17.5u l=17.5u
XCGN1 in1 VSS cap_cmim w=8.3u l=8.3u
XCGN2 on1 VSS cap_cmim w=8.3u l=8.3u
XCGN3 qn1 VSS cap_cmim w=8.3u l=8.3u
XCGN4 iso_n VSS cap_cmim w=8.3u l=8.3u

* isolation port, 100 ohm a side in rppd
* rppd rather than rsil, so the termination holds over temperature
XRISP iso_p VSS VSS rppd w=4u l=1.27u
XRISN iso_n VSS VSS rppd w=4u l=1.27u

* output match, 100 ohm a side down to the 100 ohm differential load
* Shunt L also returns the through line to VSS, and the series MIM keeps DC off the pins.
XLMP op1 VSS VSS rx_ind l=7.96n q=12 f0=2e9 cp=20f
XLMN on1 VSS VSS rx_ind l=7.96n q=12 f0=2e9 cp=20f
XCSP op1 OUTP cap_cmim w=32.5u l=32.5u
XCSN on1 OUTN cap_cmim w=32.5u l=32.5u
.ends rx_hybrid
