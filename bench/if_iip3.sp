festoon-rx IF-chain IIP3 bench: test mode, tones at 1.95 and 2.05 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-4 klu

* Coupled main gates of IF1 and IF2, seeded so that their coupling networks
* (1.9 pF, 20 kohm, 38 ns) start as the tones leave them. A sine switched on
* through such a network leaves a DC offset of about A / (w tau) on the gate,
* some 40 uV at IF1 at -30 dBm, which decays over the whole record and
* spreads the tones into the empty bins 75 dB under them.
.param s1ip=0.55 s1in=0.55 s2ip=0.55 s2in=0.55 s1qp=0.55 s1qn=0.55 s2qp=0.55 s2qn=0.55
.ic v(xdut.xana.xcore.xif1i_gmp)={s1ip} v(xdut.xana.xcore.xif1i_gmn)={s1in}
.ic v(xdut.xana.xcore.xif2i_gmp)={s2ip} v(xdut.xana.xcore.xif2i_gmn)={s2in}
.ic v(xdut.xana.xcore.xif1q_gmp)={s1qp} v(xdut.xana.xcore.xif1q_gmn)={s1qn}
.ic v(xdut.xana.xcore.xif2q_gmp)={s2qp} v(xdut.xana.xcore.xif2q_gmn)={s2qn}

.control
set num_threads=1

* auxiliary share of each I-path stage's current, in percent
* Read from the coils in rx_ifload, AUX_EN 1 against 0, because probes of
* devices inside the core do not survive extraction. IF1's coil also carries
* the de-Q resistor's few tens of uA.
op
let coil1 = @l.xdut.xana.xload.xl1ip.l1[i] + @l.xdut.xana.xload.xl1in.l1[i]
let coil2 = @l.xdut.xana.xload.xl2ip.l1[i] + @l.xdut.xana.xload.xl2in.l1[i]
set if1_on = "$&coil1"
set if2_on = "$&coil2"
alterparam aux_en = 0
reset
op
let coil1 = @l.xdut.xana.xload.xl1ip.l1[i] + @l.xdut.xana.xload.xl1in.l1[i]
let coil2 = @l.xdut.xana.xload.xl2ip.l1[i] + @l.xdut.xana.xload.xl2in.l1[i]
let share1 = 100 * ($if1_on - coil1) / coil1
let share2 = 100 * ($if2_on - coil2) / coil2
echo "aux_share_if1_pct = $&share1"
echo "aux_share_if2_pct = $&share2"
alterparam aux_en = 1

* test mode needs the LO source connected at zero amplitude
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam test_tones = 1
foreach path 1 2
  alterparam path = $path
  if $path eq 1
    set side = i
  else
    set side = q
  end

  * gates at the operating point, every seed at it
  reset
  op
  let gate = v(xdut.xana.xcore.xif1i_gmp)
  set op_1ip = "$&gate"
  let gate = v(xdut.xana.xcore.xif1i_gmn)
  set op_1in = "$&gate"
  let gate = v(xdut.xana.xcore.xif2i_gmp)
  set op_2ip = "$&gate"
  let gate = v(xdut.xana.xcore.xif2i_gmn)
  set op_2in = "$&gate"
  let gate = v(xdut.xana.xcore.xif1q_gmp)
  set op_1qp = "$&gate"
  let gate = v(xdut.xana.xcore.xif1q_gmn)
  set op_1qn = "$&gate"
  let gate = v(xdut.xana.xcore.xif2q_gmp)
  set op_2qp = "$&gate"
  let gate = v(xdut.xana.xcore.xif2q_gmn)
  set op_2qn = "$&gate"
  alterparam s1ip = $op_1ip
  alterparam s1in = $op_1in
  alterparam s2ip = $op_2ip
  alterparam s2in = $op_2in
  alterparam s1qp = $op_1qp
  alterparam s1qn = $op_1qn
  alterparam s2qp = $op_2qp
  alterparam s2qn = $op_2qn
  let gate = v(xdut.xana.xcore.xif1{$side}_gmp)
  set act_1p = "$&gate"
  let gate = v(xdut.xana.xcore.xif1{$side}_gmn)
  set act_1n = "$&gate"
  let gate = v(xdut.xana.xcore.xif2{$side}_gmp)
  set act_2p = "$&gate"
  let gate = v(xdut.xana.xcore.xif2{$side}_gmn)
  set act_2n = "$&gate"

  * lead-in at the upper level: the gates' mean offsets over whole periods of both tones
  alterparam ptest = -30
  reset
  save v(xdut.xana.xcore.xif1{$side}_gmp) v(xdut.xana.xcore.xif1{$side}_gmn) v(xdut.xana.xcore.xif2{$side}_gmp) v(xdut.xana.xcore.xif2{$side}_gmn)
  tran 2p 21n 0 2p
  meas tran mean_1p avg v(xdut.xana.xcore.xif1{$side}_gmp) from=1n to=21n
  meas tran mean_1n avg v(xdut.xana.xcore.xif1{$side}_gmn) from=1n to=21n
  meas tran mean_2p avg v(xdut.xana.xcore.xif2{$side}_gmp) from=1n to=21n
  meas tran mean_2n avg v(xdut.xana.xcore.xif2{$side}_gmn) from=1n to=21n
  let offset = mean_1p - $act_1p
  set off_1p = "$&offset"
  let offset = mean_1n - $act_1n
  set off_1n = "$&offset"
  let offset = mean_2p - $act_2p
  set off_2p = "$&offset"
  let offset = mean_2n - $act_2n
  set off_2n = "$&offset"
  echo "gate offsets of path $side at -30 dBm: $off_1p $off_1n $off_2p $off_2n V"
  let largest = max(max(abs($off_1p), abs($off_1n)), max(abs($off_2p), abs($off_2n)))
  if largest > 5e-3
    echo "error: gate offsets of path $side of several mV, so the lead-in did not run as planned"
    quit 1
  end

  * each level seeded against its offsets, which scale with the tones' amplitude
  save v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
  foreach level 34 30
    alterparam ptest = -$level
    let scale = 10^((30 - $level) / 20)
    let seed = $act_1p - scale * $off_1p
    alterparam s1{$side}p = $&seed
    let seed = $act_1n - scale * $off_1n
    alterparam s1{$side}n = $&seed
    let seed = $act_2p - scale * $off_2p
    alterparam s2{$side}p = $&seed
    let seed = $act_2n - scale * $off_2n
    alterparam s2{$side}n = $&seed
    reset
    tran 2p 24n 0 2p
    set name = tone_{$path}_{$level}.txt
    wrdata $name v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
  end

  * passband of the chain at the tones and their IM3 products
  ac lin 7 1.85e9 2.15e9
  let gain = (v(if_p) - v(if_n)) / (v(test_p_emf) - v(test_n_emf))
  set name = ac_{$path}.txt
  wrdata $name real(gain) imag(gain)
end
rusage all
.endc
.end
