festoon-rx blocker bench: desired gain beside a blocker, and compression, at the guaranteed levels
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl.spice
.options method=gear reltol=1e-3 klu

* Guaranteed levels in dBm: the worst corner of the linearity sweep less 1 dB,
* rounded down to a whole dB. Never lowered.
* b1db_guaranteed: B1dB -7.93 dBm at slow_cold, make linearity on commit 93e6716
* p1db_guaranteed: P1dB -2.86 dBm at slow_cold, the same sweep
.param b1db_guaranteed=-9 p1db_guaranteed=-4

* case 0: the -50 dBm tone at 27.00 GHz alone, the small-signal reference
* case 1: the same tone beside a blocker at 27.20 GHz at b1db_guaranteed
* case 2: the 27.00 GHz tone alone at p1db_guaranteed
.param case=0
.param prf={case == 2 ? p1db_guaranteed : -50} df2=200e6
.param rf2_on={case == 1 ? pow(10, (b1db_guaranteed + 50)/20) : 0}

* Each case starts from a lead-in of itself. The IF nodes are seeded with
* their mean with the LO on, and IF2's gates with their operating point less
* the fall of IF1's output mean, so that the coupling networks of IF1 and IF2
* (1.9 pF, 20 kohm, 38 ns) start charged as they end and each case settles
* within its run.
.param seed_iip=0 seed_iin=0 seed_qip=0 seed_qin=0
.param seed_gip=0.55 seed_gin=0.55 seed_gqp=0.55 seed_gqn=0.55
.ic v(xdut.xana.iip)={seed_iip} v(xdut.xana.iin)={seed_iin} v(xdut.xana.qip)={seed_qip} v(xdut.xana.qin)={seed_qin}
.ic v(xdut.xana.xcore.xif2i_gmp)={seed_gip} v(xdut.xana.xcore.xif2i_gmn)={seed_gin}
.ic v(xdut.xana.xcore.xif2q_gmp)={seed_gqp} v(xdut.xana.xcore.xif2q_gmn)={seed_gqn}

.control
set num_threads=1

* operating point, the same for every case since no source has DC
op
let gate = v(xdut.xana.xcore.xif2i_gmp)
set gate_ip = "$&gate"
let drain = v(xdut.xana.m1ip)
set drain_ip = "$&drain"
let gate = v(xdut.xana.xcore.xif2i_gmn)
set gate_in = "$&gate"
let drain = v(xdut.xana.m1in)
set drain_in = "$&drain"
let gate = v(xdut.xana.xcore.xif2q_gmp)
set gate_qp = "$&gate"
let drain = v(xdut.xana.m1qp)
set drain_qp = "$&drain"
let gate = v(xdut.xana.xcore.xif2q_gmn)
set gate_qn = "$&gate"
let drain = v(xdut.xana.m1qn)
set drain_qn = "$&drain"

* reference
alterparam case = 0
alterparam seed_iip = 0
alterparam seed_iin = 0
alterparam seed_qip = 0
alterparam seed_qin = 0
alterparam seed_gip = $gate_ip
alterparam seed_gin = $gate_in
alterparam seed_gqp = $gate_qp
alterparam seed_gqn = $gate_qn
reset
save v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.m1qp) v(xdut.xana.m1qn)
tran 2p 3n 0 2p
meas tran mean_iip avg v(xdut.xana.iip) from=1n to=3n
alterparam seed_iip = $&mean_iip
meas tran mean_iin avg v(xdut.xana.iin) from=1n to=3n
alterparam seed_iin = $&mean_iin
meas tran mean_qip avg v(xdut.xana.qip) from=1n to=3n
alterparam seed_qip = $&mean_qip
meas tran mean_qin avg v(xdut.xana.qin) from=1n to=3n
alterparam seed_qin = $&mean_qin
meas tran mean_ip avg v(xdut.xana.m1ip) from=1n to=3n
let seed = $gate_ip + $drain_ip - mean_ip
alterparam seed_gip = $&seed
meas tran mean_in avg v(xdut.xana.m1in) from=1n to=3n
let seed = $gate_in + $drain_in - mean_in
alterparam seed_gin = $&seed
meas tran mean_qp avg v(xdut.xana.m1qp) from=1n to=3n
let seed = $gate_qp + $drain_qp - mean_qp
alterparam seed_gqp = $&seed
meas tran mean_qn avg v(xdut.xana.m1qn) from=1n to=3n
let seed = $gate_qn + $drain_qn - mean_qn
alterparam seed_gqn = $&seed
reset
save v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
tran 2p 8n 0 2p
wrdata blocker_reference.txt v(rf_emf) v(rf_tone2) v(if_p) v(if_n)

* blocker, lead-in of whole periods of both IF tones
alterparam case = 1
alterparam seed_iip = 0
alterparam seed_iin = 0
alterparam seed_qip = 0
alterparam seed_qin = 0
alterparam seed_gip = $gate_ip
alterparam seed_gin = $gate_in
alterparam seed_gqp = $gate_qp
alterparam seed_gqn = $gate_qn
reset
save v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.m1qp) v(xdut.xana.m1qn)
tran 2p 6n 0 2p
meas tran mean_iip avg v(xdut.xana.iip) from=1n to=6n
alterparam seed_iip = $&mean_iip
meas tran mean_iin avg v(xdut.xana.iin) from=1n to=6n
alterparam seed_iin = $&mean_iin
meas tran mean_qip avg v(xdut.xana.qip) from=1n to=6n
alterparam seed_qip = $&mean_qip
meas tran mean_qin avg v(xdut.xana.qin) from=1n to=6n
alterparam seed_qin = $&mean_qin
meas tran mean_ip avg v(xdut.xana.m1ip) from=1n to=6n
let seed = $gate_ip + $drain_ip - mean_ip
alterparam seed_gip = $&seed
meas tran mean_in avg v(xdut.xana.m1in) from=1n to=6n
let seed = $gate_in + $drain_in - mean_in
alterparam seed_gin = $&seed
meas tran mean_qp avg v(xdut.xana.m1qp) from=1n to=6n
let seed = $gate_qp + $drain_qp - mean_qp
alterparam seed_gqp = $&seed
meas tran mean_qn avg v(xdut.xana.m1qn) from=1n to=6n
let seed = $gate_qn + $drain_qn - mean_qn
alterparam seed_gqn = $&seed
reset
save v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
tran 2p 20n 0 2p
wrdata blocker_desired.txt v(rf_emf) v(rf_tone2) v(if_p) v(if_n)

* compression
alterparam case = 2
alterparam seed_iip = 0
alterparam seed_iin = 0
alterparam seed_qip = 0
alterparam seed_qin = 0
alterparam seed_gip = $gate_ip
alterparam seed_gin = $gate_in
alterparam seed_gqp = $gate_qp
alterparam seed_gqn = $gate_qn
reset
save v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin) v(xdut.xana.m1ip) v(xdut.xana.m1in) v(xdut.xana.m1qp) v(xdut.xana.m1qn)
tran 2p 3n 0 2p
meas tran mean_iip avg v(xdut.xana.iip) from=1n to=3n
alterparam seed_iip = $&mean_iip
meas tran mean_iin avg v(xdut.xana.iin) from=1n to=3n
alterparam seed_iin = $&mean_iin
meas tran mean_qip avg v(xdut.xana.qip) from=1n to=3n
alterparam seed_qip = $&mean_qip
meas tran mean_qin avg v(xdut.xana.qin) from=1n to=3n
alterparam seed_qin = $&mean_qin
meas tran mean_ip avg v(xdut.xana.m1ip) from=1n to=3n
let seed = $gate_ip + $drain_ip - mean_ip
alterparam seed_gip = $&seed
meas tran mean_in avg v(xdut.xana.m1in) from=1n to=3n
let seed = $gate_in + $drain_in - mean_in
alterparam seed_gin = $&seed
meas tran mean_qp avg v(xdut.xana.m1qp) from=1n to=3n
let seed = $gate_qp + $drain_qp - mean_qp
alterparam seed_gqp = $&seed
meas tran mean_qn avg v(xdut.xana.m1qn) from=1n to=3n
let seed = $gate_qn + $drain_qn - mean_qn
alterparam seed_gqn = $&seed
reset
save v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
tran 2p 8n 0 2p
wrdata blocker_compression.txt v(rf_emf) v(rf_tone2) v(if_p) v(if_n)
rusage all
.endc
.end
