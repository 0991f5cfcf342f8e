* top, extracted by Magic
.subckt top IP IN OP ON VSS
X0 OP IP xp_tail VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 xp_tail IP OP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 OP IP xp_tail VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 OP IP xp_tail VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 ON IN xp_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=3u l=0.13u pre_layout=0
X5 xp_tail VSS VSS rppd l=4u w=0.5u b=0
Cw0 OP ON 1.5e-15
Cw1 IP VSS 2e-15
.ends top
