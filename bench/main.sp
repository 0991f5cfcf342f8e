festoon-rx main bench: the whole IP from its pins at 27 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl.spice
.options method=gear reltol=1e-3 klu

.control
set num_threads=1
save v(rf_emf) v(rf_in) v(if_p) v(if_n)
tran 1p 5n 0 1p
wrdata main.txt v(rf_emf) v(rf_in) v(if_p) v(if_n)
rusage all
.endc
.end
