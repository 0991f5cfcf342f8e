* Inductors of both paths' IF stages, placed beside the drawn core
.subckt rx_ifload M1IP M1IN TRAPI TRAPRI OIP OIN M1QP M1QN TRAPQ TRAPRQ OQP OQN VDD VSS

* IF1 tank coils
* 8.6 nH resonates near 2 GHz with the IF2 input, the trap capacitors, the
* drains and the drawn core's 0.16 pF of wiring on each tank node
XL1IP VDD M1IP VSS rx_ind l=8.6n q=12 f0=2e9 cp=40f
XL1IN VDD M1IN VSS rx_ind l=8.6n q=12 f0=2e9 cp=40f
XL1QP VDD M1QP VSS rx_ind l=8.6n q=12 f0=2e9 cp=40f
XL1QN VDD M1QN VSS rx_ind l=8.6n q=12 f0=2e9 cp=40f

* IF1 common-mode trap coils, near 4 GHz with the core's 0.2 pF pair
XLTI TRAPI TRAPRI VSS rx_ind l=4.8n q=12 f0=2e9 cp=10f
XLTQ TRAPQ TRAPRQ VSS rx_ind l=4.8n q=12 f0=2e9 cp=10f

* IF2 chokes, 6.5 nH against the core's 0.54 pF tank MIMs and its wiring
XL2IP VDD OIP VSS rx_ind l=6.5n q=12 f0=2e9 cp=20f
XL2IN VDD OIN VSS rx_ind l=6.5n q=12 f0=2e9 cp=20f
XL2QP VDD OQP VSS rx_ind l=6.5n q=12 f0=2e9 cp=20f
XL2QN VDD OQN VSS rx_ind l=6.5n q=12 f0=2e9 cp=20f
.ends rx_ifload
