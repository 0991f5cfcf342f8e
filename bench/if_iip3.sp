festoon-rx IF-chain IIP3 bench: test mode, tones at 1.95 and 2.05 GHz
.include $ROOT/bench/lib/harness.spice
.options method=gear reltol=1e-4

.control
set num_threads=1

* auxiliary-to-main current ratios of the I path, in percent
op
foreach stage 1 2
  let main = @n.xdut.xana.xcore.xif{$stage}i.xmmp.nsg13_lv_nmos[ids]
  foreach aux 1 2 3
    let ratio = 100 * @n.xdut.xana.xcore.xif{$stage}i.xma{$aux}p.nsg13_lv_nmos[ids] / main
    echo "aux_ratio_if{$stage}_aux{$aux}_pct = $&ratio"
  end
end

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
