* Spiral inductor model, series loss for Q at f0 and split shunt parasitic

.subckt rx_ind A B VSS l=400p q=15 f0=25g cp=10f
L1 A mid {l}
R1 mid B {6.283185307*f0*l/q}

* parasitic, half at each end
C1 A VSS {cp/2}
C2 B VSS {cp/2}
.ends rx_ind
