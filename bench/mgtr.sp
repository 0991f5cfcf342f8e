festoon-rx MGTR bench: IF-chain IIP3 of the I path with auxiliary gates on, then held off
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-4 klu

* IF1's and IF2's coupled main gates seeded against the offset that the tones'
* start leaves on their 38 ns coupling networks, as in the if_iip3 bench
.param s1p=0.55 s1n=0.55 s2p=0.55 s2n=0.55
.ic v(xdut.xana.xcore.xif1i_gmp)={s1p} v(xdut.xana.xcore.xif1i_gmn)={s1n}
.ic v(xdut.xana.xcore.xif2i_gmp)={s2p} v(xdut.xana.xcore.xif2i_gmn)={s2n}

.control
set num_threads=1
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam test_tones = 1
alterparam path = 1
foreach aux 1 0
  alterparam aux_en = $aux

  * gates at the operating point
  reset
  op
  let gate = v(xdut.xana.xcore.xif1i_gmp)
  set op_1p = "$&gate"
  let gate = v(xdut.xana.xcore.xif1i_gmn)
  set op_1n = "$&gate"
  let gate = v(xdut.xana.xcore.xif2i_gmp)
  set op_2p = "$&gate"
  let gate = v(xdut.xana.xcore.xif2i_gmn)
  set op_2n = "$&gate"
  alterparam s1p = $op_1p
  alterparam s1n = $op_1n
  alterparam s2p = $op_2p
  alterparam s2n = $op_2n

  * lead-in at the upper level, means over whole periods of both tones
  alterparam ptest = -30
  reset
  save v(xdut.xana.xcore.xif1i_gmp) v(xdut.xana.xcore.xif1i_gmn) v(xdut.xana.xcore.xif2i_gmp) v(xdut.xana.xcore.xif2i_gmn)
  tran 2p 21n 0 2p
  meas tran mean_1p avg v(xdut.xana.xcore.xif1i_gmp) from=1n to=21n
  meas tran mean_1n avg v(xdut.xana.xcore.xif1i_gmn) from=1n to=21n
  meas tran mean_2p avg v(xdut.xana.xcore.xif2i_gmp) from=1n to=21n
  meas tran mean_2n avg v(xdut.xana.xcore.xif2i_gmn) from=1n to=21n
  let offset = mean_1p - $op_1p
  set off_1p = "$&offset"
  let offset = mean_1n - $op_1n
  set off_1n = "$&offset"
  let offset = mean_2p - $op_2p
  set off_2p = "$&offset"
  let offset = mean_2n - $op_2n
  set off_2n = "$&offset"
  echo "gate offsets with AUX_EN $aux at -30 dBm: $off_1p $off_1n $off_2p $off_2n V"
  let largest = max(max(abs($off_1p), abs($off_1n)), max(abs($off_2p), abs($off_2n)))
  if largest > 5e-3
    echo "error: gate offsets of several mV, so the lead-in did not run as planned"
    quit 1
  end

  * each level seeded against its offsets, scaled with the tones' amplitude
  save v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
  foreach level 34 30
    alterparam ptest = -$level
    let scale = 10^((30 - $level) / 20)
    let seed = $op_1p - scale * $off_1p
    alterparam s1p = $&seed
    let seed = $op_1n - scale * $off_1n
    alterparam s1n = $&seed
    let seed = $op_2p - scale * $off_2p
    alterparam s2p = $&seed
    let seed = $op_2n - scale * $off_2n
    alterparam s2n = $&seed
    reset
    tran 2p 24n 0 2p
    set name = aux{$aux}_{$level}.txt
    wrdata $name v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
  end
end
rusage all
.endc
.end
