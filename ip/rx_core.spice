* Receiver core: I and Q mixers with both IF stages, Q mirrored from I
* Kit devices only. The IF inductors (rx_ifload) attach at M1*, TRAP* and O* pins.
.subckt rx_core RFI RFQ GIP GIN GQP GQN VBMI VBMQ VBM VBM2 VBA1 VBA2 VBA3 VB2A1 VB2A2 VB2A3 VBC
+ IIP IIN QIP QIN M1IP M1IN M1QP M1QN TRAPI TRAPRI TRAPQ TRAPRQ OIP OIN OQP OQN VDD VSS

* I path
XMIXI RFI GIP GIN VBMI IIP IIN VSS rx_mixer
XIF1I IIP IIN M1IP M1IN TRAPI TRAPRI VBM VBA1 VBA2 VBA3 VBC VDD VSS rx_if1
XIF2I M1IP M1IN OIP OIN VBM2 VB2A1 VB2A2 VB2A3 VDD VSS rx_if2

* Q path
XMIXQ RFQ GQP GQN VBMQ QIP QIN VSS rx_mixer
XIF1Q QIP QIN M1QP M1QN TRAPQ TRAPRQ VBM VBA1 VBA2 VBA3 VBC VDD VSS rx_if1
XIF2Q M1QP M1QN OQP OQN VBM2 VB2A1 VB2A2 VB2A3 VDD VSS rx_if2
.ends rx_core
