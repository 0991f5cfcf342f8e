festoon-rx large-signal sweep: one tone at 27.00 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl.spice
.options method=gear reltol=1e-3 klu

* level in dBm from the sweep
.param ptone={level}
.param prf={ptone}

* The IF nodes' mean with the LO on is taken from a lead-in and seeded, so
* that IF1's coupling networks (1.9 pF, 20 kohm, 38 ns) start charged to it.
.param vif_ip=0 vif_in=0 vif_qp=0 vif_qn=0
.ic v(xdut.xana.iip)={vif_ip} v(xdut.xana.iin)={vif_in} v(xdut.xana.qip)={vif_qp} v(xdut.xana.qin)={vif_qn}

.control
set num_threads=1

* lead-in
save v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin)
tran 2p 3n 0 2p
meas tran mean_ip avg v(xdut.xana.iip) from=1n to=3n
meas tran mean_in avg v(xdut.xana.iin) from=1n to=3n
meas tran mean_qp avg v(xdut.xana.qip) from=1n to=3n
meas tran mean_qn avg v(xdut.xana.qin) from=1n to=3n
alterparam vif_ip = $&mean_ip
alterparam vif_in = $&mean_in
alterparam vif_qp = $&mean_qp
alterparam vif_qn = $&mean_qn
reset

save v(rf_emf) v(rf_tone2) v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.xcore.xif2i_gmp) v(xdut.xana.xcore.xif2i_gmn) v(xdut.xana.oip) v(xdut.xana.oin) v(xdut.xana.vbm2) v(xdut.xana.vbm) v(xdut.xana.xcore.xif1i_gmp) v(xdut.xana.xcore.xif1i_sp)
tran 2p 8n 0 2p
wrdata tone.txt v(rf_emf) v(rf_tone2) v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.xcore.xif2i_gmp) v(xdut.xana.xcore.xif2i_gmn) v(xdut.xana.oip) v(xdut.xana.oin) v(xdut.xana.vbm2) v(xdut.xana.vbm) v(xdut.xana.xcore.xif1i_gmp) v(xdut.xana.xcore.xif1i_sp)
rusage all
.endc
.end
