* festoon-rx controller, test path and monitor across the mode table

.include $ROOT/bench/lib/iref_source.spice
.include $ROOT/build/rx_ctrl.spice

* supply and reference
Vsupply vdd 0 {vdd}
Xiref iref_pin vdd 0 iref_source

* controller pins, 4 us a step, 50 ps edges through 1 kohm
Vrst_n rst_n_drive 0 pwl(0 0 4u 0 4.00005u {vdd} 56u {vdd} 56.00005u 0 60u 0 60.00005u {vdd})
Vtest_en test_en_drive 0 pwl(0 {vdd} 4u {vdd} 4.00005u 0 32u 0 32.00005u {vdd} 52u {vdd} 52.00005u 0
+ 56u 0 56.00005u {vdd} 60u {vdd} 60.00005u 0)
Vpath_sel1 path_sel1_drive 0 pwl(0 0 40u 0 40.00005u {vdd} 60u {vdd} 60.00005u 0)
Vpath_sel0 path_sel0_drive 0 pwl(0 0 36u 0 36.00005u {vdd} 40u {vdd} 40.00005u 0 44u 0 44.00005u {vdd}
+ 56u {vdd} 56.00005u 0)
Vaux_en aux_en_drive 0 pwl(0 0 4u 0 4.00005u {vdd} 48u {vdd} 48.00005u 0 60u 0 60.00005u {vdd})
Vmon_sel2 mon_sel2_drive 0 pwl(0 0 16u 0 16.00005u {vdd} 44u {vdd} 44.00005u 0 56u 0 56.00005u {vdd}
+ 60u {vdd} 60.00005u 0)
Vmon_sel1 mon_sel1_drive 0 pwl(0 {vdd} 4u {vdd} 4.00005u 0 8u 0 8.00005u {vdd} 16u {vdd} 16.00005u 0
+ 24u 0 24.00005u {vdd} 44u {vdd} 44.00005u 0)
Vmon_sel0 mon_sel0_drive 0 pwl(0 {vdd} 8u {vdd} 8.00005u 0 12u 0 12.00005u {vdd} 16u {vdd} 16.00005u 0
+ 20u 0 20.00005u {vdd} 24u {vdd} 24.00005u 0 28u 0 28.00005u {vdd} 60u {vdd} 60.00005u 0)
Rrst_n rst_n_drive rst_n 1k
Rtest_en test_en_drive test_en 1k
Rpath_sel1 path_sel1_drive path_sel1 1k
Rpath_sel0 path_sel0_drive path_sel0 1k
Raux_en aux_en_drive aux_en 1k
Rmon_sel2 mon_sel2_drive mon_sel2 1k
Rmon_sel1 mon_sel1_drive mon_sel1 1k
Rmon_sel0 mon_sel0_drive mon_sel0 1k

* controller
Xctrl rst_n test_en path_sel1 path_sel0 aux_en mon_sel2 mon_sel1 mon_sel0
+ mix_off aux_on test_i test_i_n test_q test_q_n
+ mon_en1 mon_en2 mon_en3 mon_en4 mon_en5 mon_en6 mon_en7
+ mon_en_n1 mon_en_n2 mon_en_n3 mon_en_n4 mon_en_n5 mon_en_n6 mon_en_n7 vdd 0 rx_ctrl

* bias generator at the default trim
Xbias iref_pin vbm vbm2 vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq aux_on mix_off
+ tm2 tm1 tm0 ta2 ta1 ta0 ti2 ti1 ti0 tq2 tq1 tq0 vdd 0 rx_bias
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

* test path
Xtest testp testn iip iin qip qin test_i test_i_n test_q test_q_n
+ mon_en1 mon_en2 mon_en3 mon_en4 mon_en5 mon_en6 mon_en7
+ mon_en_n1 mon_en_n2 mon_en_n3 mon_en_n4 mon_en_n5 mon_en_n6 mon_en_n7
+ vbm vba1 vba2 vba3 vbc vbmi vbmq mon vdd 0 rx_testpath

* tester, 100 ohm differential at 0 V common mode, 0.2 V open circuit
Vtestp testp_source 0 0.1
Vtestn testn_source 0 -0.1
Rtestp testp_source testp 50
Rtestn testn_source testn 50

* mixer IF nodes: hold capacitor and the 20 kohm rhigh to VSS
XRIIP iip 0 0 rhigh w=0.5u l=7.2u
XCIIP iip 0 cap_cmim w=15u l=15u
XRIIN iin 0 0 rhigh w=0.5u l=7.2u
XCIIN iin 0 cap_cmim w=15u l=15u
XRQIP qip 0 0 rhigh w=0.5u l=7.2u
XCQIP qip 0 cap_cmim w=15u l=15u
XRQIN qin 0 0 rhigh w=0.5u l=7.2u
XCQIN qin 0 cap_cmim w=15u l=15u

* monitor pin load
Rmon mon 0 1meg
Cmon mon 0 10p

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
XCLC vbc 0 cap_cmim w=73u l=73u

* On the .options line, because reset drops options set in the control block.
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save rst_n test_en path_sel1 path_sel0 aux_en mon_sel2 mon_sel1 mon_sel0 vbm vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq mon iip iin qip qin vdd
tran 10n 64u
wrdata modes_wave.txt rst_n test_en path_sel1 path_sel0 aux_en mon_sel2 mon_sel1 mon_sel0 vbm vba1 vba2 vba3 vb2a1 vb2a2 vb2a3 vbc vbmi vbmq mon iip iin qip qin vdd
rusage all
.endc

.end
