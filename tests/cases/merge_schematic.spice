* two-unit pair for the finger merge tests
.subckt pair INP INN OUTP OUTN VSS
XA1 OUTP INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
XA2 OUTP INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
XB1 OUTN INN tail VSS sg13_lv_nmos w=3u l=0.13u ng=1
XR tail VSS VSS rppd w=0.5u l=4u
.ends pair

.subckt top IP IN OP ON VSS
XP IP IN OP ON VSS pair
.ends top
