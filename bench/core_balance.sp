festoon-rx core balance: I and Q paths of rx_core driven from equal RF sources

* Everything around the core is schematic, so the figure moves only with the
* core's own drawing.
.include $ROOT/ip/rx_ind.spice
.include $ROOT/ip/rx_ifload.spice
.include $ROOT/ip/rx_lo.spice
.include $ROOT/ip/rx_hybrid.spice
.include $ROOT/ip/rx_bias.spice
.include $ROOT/bench/lib/iref_source.spice

.param prf=-40 plo=2 fdes=27e9 flo=25e9
.param erf={sqrt(8*50*1e-3*pow(10, prf/10))}
.param elo={sqrt(8*50*1e-3*pow(10, plo/10))}

* supply and bias generator at its default trim, mixers on, auxiliaries on
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
XIREF iref vddref 0 iref_source
XBIAS iref vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq vdd 0
+ vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 rx_bias

* two equal 50 ohm RF sources in phase, one a mixer
VRFI rfi_emf 0 dc 0 sin(0 {erf} {fdes})
VRFQ rfq_emf 0 dc 0 sin(0 {erf} {fdes})
RRFI rfi_emf rfi 50
RRFQ rfq_emf rfq 50

* LO through its networks, a 50 ohm source each side in antiphase
VLOP lo_p_emf 0 dc 0 sin(0 {elo} {flo} 0 0 0)
VLON lo_n_emf 0 dc 0 sin(0 {elo} {flo} 0 0 180)
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50
XLOP lo_p gip gqp 0 rx_lo
XLON lo_n gin gqn 0 rx_lo

* core with its coils
XCORE rfi rfq gip gin gqp gqn vbmi vbmq vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc
+ iip iin qip qin m1ip m1in m1qp m1qn trapi trapri trapq traprq oip oin oqp oqn vdd 0 rx_core
XLOAD m1ip m1in trapi trapri oip oin m1qp m1qn trapq traprq oqp oqn vdd 0 rx_ifload

* Each path drives the same input of a hybrid of its own, into 100 ohm, with the
* other input in 100 ohm a side of rppd. One shared hybrid would load its two
* inputs unequally and hide the core's own balance.
XHYBI oip oin hix hixn ifi_p ifi_n 0 rx_hybrid
XHYBQ oqp oqn hqx hqxn ifq_p ifq_n 0 rx_hybrid
XRTI hix 0 0 rppd w=4u l=1.27u
XRTIN hixn 0 0 rppd w=4u l=1.27u
XRTQ hqx 0 0 rppd w=4u l=1.27u
XRTQN hqxn 0 0 rppd w=4u l=1.27u
RLIP ifi_p 0 50
RLIN ifi_n 0 50
RLQP ifq_p 0 50
RLQN ifq_n 0 50

.options method=gear reltol=1e-3 klu

.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran 1p 5n 0 1p
wrdata core_balance.txt v(oip) v(oin) v(oqp) v(oqn)
rusage all
.endc
.end
