festoon-rx IF1 stability, S-parameters with its tank, IF2 load and bias network

* supply
VDD vdd 0 {vdd}

* bias generator at its default trim, fed from the bench reference
.include $ROOT/bench/lib/iref_source.spice
VDDREF vddref 0 {vdd}
XIREF iref vddref 0 iref_source
XBIAS iref vbm vba1 vba2 vba3 vbc vbmi vbmq vdd 0
+ vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 rx_bias

* stage under test, loaded by IF2
XIF1 inp inn outp outn vbm vba1 vba2 vba3 vbc vdd 0 rx_if1
XIF2 outp outn o2p o2n vbm vba1 vba2 vba3 vdd 0 rx_if2

* hybrid port stand-in, 100 ohm a side behind its DC blocks
XCLP o2p lp cap_cmim w=73u l=73u
XCLN o2n ln cap_cmim w=73u l=73u
XRLP lp 0 0 rppd w=4u l=1.27u
XRLN ln 0 0 rppd w=4u l=1.27u

* 50 ohm ports
* The output ports sit behind 10 nF bias-tee blocks so they draw no DC from the tank.
VP1 inp 0 dc 0 ac 1 portnum 1 z0 50
VP2 inn 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
CP3 port3 outp 10n
CP4 port4 outn 10n

.control
set num_threads=1
sp dec 40 1e8 6.4e10
wrdata stability_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
