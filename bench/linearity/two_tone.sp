festoon-rx large-signal sweep: whole-receiver two-tone at 28.50 and 28.60 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-3 klu

* level in dBm a tone from the sweep
.param ptone={level}
.param prf={ptone} fdes_ghz=28.5 rf2_on=1 df2=100e6

* IF nodes seeded from a lead-in, as in the tone sweep
.param vif_ip=0 vif_in=0 vif_qp=0 vif_qn=0
.ic v(xdut.xana.iip)={vif_ip} v(xdut.xana.iin)={vif_in} v(xdut.xana.qip)={vif_qp} v(xdut.xana.qin)={vif_qn}

.control
set num_threads=1

* lead-in
save v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin)
tran 2p 6n 0 2p
meas tran mean_ip avg v(xdut.xana.iip) from=1n to=6n
meas tran mean_in avg v(xdut.xana.iin) from=1n to=6n
meas tran mean_qp avg v(xdut.xana.qip) from=1n to=6n
meas tran mean_qn avg v(xdut.xana.qin) from=1n to=6n
alterparam vif_ip = $&mean_ip
alterparam vif_in = $&mean_in
alterparam vif_qp = $&mean_qp
alterparam vif_qn = $&mean_qn
reset

save v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
tran 2p 25n 0 2p
wrdata two_tone.txt v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
rusage all
.endc
.end
