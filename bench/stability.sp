festoon-rx IF1 stability, S-parameters of the whole core with its IF loads, hybrid and bias network

* The ports sit at rx_core's pins, so the extracted core is what is judged.
.include $ROOT/ip/rx_core.spice

* supply
VDD vdd 0 {vdd}

* bias generator at its default trim, fed from the bench reference
.include $ROOT/bench/lib/iref_source.spice
VDDREF vddref 0 {vdd}
XIREF iref vddref 0 iref_source
XBIAS iref vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq vdd 0
+ vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 rx_bias

* core with its coils, IF2 into the hybrid and the 100 ohm load
XCORE rfi rfq gip gin gqp gqn vbmi vbmq vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc
+ iip iin qip qin m1ip m1in m1qp m1qn trapi trapri trapq traprq oip oin oqp oqn vdd 0 rx_core
XLOAD m1ip m1in trapi trapri oip oin m1qp m1qn trapq traprq oqp oqn vdd 0 rx_ifload
XHYB oqp oqn oip oin if_p if_n 0 rx_hybrid
RLP if_p 0 50
RLN if_n 0 50

* RF side: coupler from a 50 ohm source, LO networks behind 50 ohm at zero drive
XCPL rf_in rfi rfq 0 rx_coupler
RRF rf_in 0 50
XLOP lo_p gip gqp 0 rx_lo
XLON lo_n gin gqn 0 rx_lo
RLOP lo_p 0 50
RLON lo_n 0 50

* 50 ohm ports, I path: IF node in, IF1 output out
* The output ports sit behind 10 nF blocks so they draw no DC from the tank.
VP1 iip 0 dc 0 ac 1 portnum 1 z0 50
VP2 iin 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
CP3 port3 m1ip 10n
CP4 port4 m1in 10n

.options klu

.control
set num_threads=1
sp dec 40 1e8 3.2e11
wrdata stability_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
rusage all
.endc
.end
