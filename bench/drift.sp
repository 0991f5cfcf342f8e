festoon-rx drift study: one tone in normal mode for 100 ns
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-3 klu

* 27 GHz at -24 dBm, the model bench's lower two-tone level, LO on from t = 0
.control
set num_threads=1
alterparam prf = -24
reset
save v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.xcore.xif1i_gmp) v(xdut.xana.xcore.xif1i_gmn) v(xdut.xana.xcore.xif1i_ga1p) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.xcore.xif2i_gmp) v(xdut.xana.xcore.xif2i_gmn) v(xdut.xana.gip) v(xdut.xana.gin) v(xdut.xana.vbmi) v(xdut.xana.vbm) v(xdut.xana.vbm2) v(xdut.xana.vba1) v(xdut.xana.vbc)
tran 2p 100n 0 2p
wrdata drift.txt v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.xcore.xif1i_gmp) v(xdut.xana.xcore.xif1i_gmn) v(xdut.xana.xcore.xif1i_ga1p) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.xcore.xif2i_gmp) v(xdut.xana.xcore.xif2i_gmn) v(xdut.xana.gip) v(xdut.xana.gin) v(xdut.xana.vbmi) v(xdut.xana.vbm) v(xdut.xana.vbm2) v(xdut.xana.vba1) v(xdut.xana.vbc)
rusage all
.endc
.end
