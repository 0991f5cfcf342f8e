* Bench reference current with finite compliance
.subckt iref_source OUT VDD VSS

* reference and mirror
Ireference reference VSS 50u
XPREF reference reference VDD VDD sg13_lv_pmos w=20u l=1u ng=10
XPOUT OUT reference VDD VDD sg13_lv_pmos w=20u l=1u ng=10

* Clamp the reference node near -0.4 V while the supply is still below a PMOS threshold, because the ideal current would otherwise drive it far negative during a supply ramp.
XCLAMP reference VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends iref_source
