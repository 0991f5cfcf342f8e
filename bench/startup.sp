* festoon-rx bias generator start-up

.include $ROOT/bench/lib/iref_source.spice

* supply ramp and reference current
* The DC value serves the reference operating point, the ramp the transient.
* The transient runs once with a 10 us ramp and once with a 100 ns ramp,
* because the slow ramp outlasts the settling and hides it.
.param ramp=10u
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xiref iref_pin vdd 0 iref_source

* bias generator at the default trim, auxiliaries on, mixers on
Xdut iref_pin vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq aux_on mix_off
+ tm2 tm1 tm0 ta2 ta1 ta0 ti2 ti1 ti0 tq2 tq1 tq0 vdd 0 rx_bias
Raux_on aux_on vdd 1k
Rmix_off mix_off 0 1k
Rtm2 tm2 vdd 1k
Rtm1 tm1 0 1k
Rtm0 tm0 0 1k
Rta2 ta2 vdd 1k
Rta1 ta1 0 1k
Rta0 ta0 0 1k
Rti2 ti2 vdd 1k
Rti1 ti1 0 1k
Rti0 ti0 0 1k
Rtq2 tq2 vdd 1k
Rtq1 tq1 0 1k
Rtq0 tq0 0 1k

* gate loads, lumped: four main gates on VBM and on VBM2, four IF gates on each
* auxiliary line, two switch gates on each mixer line
XRLM vbm vbm_gate 0 rppd w=1u l=18.6u
XCLM vbm_gate 0 cap_cmim w=30u l=30u
XRLM2 vbm2 vbm2_gate 0 rppd w=1u l=18.6u
XCLM2 vbm2_gate 0 cap_cmim w=30u l=30u
XRL1 vba1 vba1_gate 0 rppd w=1u l=18.6u
XCL1 vba1_gate 0 cap_cmim w=18.4u l=18.4u
XRL2 vba2 vba2_gate 0 rppd w=1u l=18.6u
XCL2 vba2_gate 0 cap_cmim w=18.4u l=18.4u
XRL3 vba3 vba3_gate 0 rppd w=1u l=18.6u
XCL3 vba3_gate 0 cap_cmim w=18.4u l=18.4u
XRL21 vb2a1 vb2a1_gate 0 rppd w=1u l=18.6u
XCL21 vb2a1_gate 0 cap_cmim w=18.4u l=18.4u
XRL22 vb2a2 vb2a2_gate 0 rppd w=1u l=18.6u
XCL22 vb2a2_gate 0 cap_cmim w=18.4u l=18.4u
XRL23 vb2a3 vb2a3_gate 0 rppd w=1u l=18.6u
XCL23 vb2a3_gate 0 cap_cmim w=18.4u l=18.4u
XRLI vbmi vbmi_gate 0 rppd w=1u l=38u
XCLI vbmi_gate 0 cap_cmim w=12u l=12u
XRLQ vbmq vbmq_gate 0 rppd w=1u l=38u
XCLQ vbmq_gate 0 cap_cmim w=12u l=12u

* cascode gate bypass in both IF1 stages, no series resistor
XCLC vbc 0 cap_cmim w=73u l=73u

* The reference operating point starts from the conducting state of the
* constant-gm cell, so a circuit that stays off in the ramp settles to
* other values and fails against it.
.nodeset v(xdut.cg_n)=0.4 v(xdut.cg_p)=0.6

* On the .options line, because reset drops options set in the control block.
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq iref_pin vdd xdut.cg_s @n.xdut.xnc2a.nsg13_lv_nmos[ids] @n.xdut.xnc2b.nsg13_lv_nmos[ids] @n.xdut.xnc2c.nsg13_lv_nmos[ids] @n.xdut.xnc2d.nsg13_lv_nmos[ids]
op
print vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq iref_pin vdd xdut.cg_s > startup_reference.txt
print @n.xdut.xnc2a.nsg13_lv_nmos[ids] >> startup_reference.txt
print @n.xdut.xnc2b.nsg13_lv_nmos[ids] >> startup_reference.txt
print @n.xdut.xnc2c.nsg13_lv_nmos[ids] >> startup_reference.txt
print @n.xdut.xnc2d.nsg13_lv_nmos[ids] >> startup_reference.txt

* slow ramp
tran 20n 60u
wrdata startup_wave_10us.txt vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq

* fast ramp
alterparam ramp=100n
reset
tran 5n 40u
wrdata startup_wave_100ns.txt vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq
rusage all
.endc

.end
