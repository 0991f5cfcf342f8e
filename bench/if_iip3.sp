festoon-rx IF-chain IIP3 bench: test mode, tones at 1.95 and 2.05 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-4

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

save v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)

* test mode needs the LO source connected at zero amplitude
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam test_tones = 1
foreach path 1 2
  alterparam path = $path
  foreach level 40 30
    alterparam ptest = -$level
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
.endc
.end
