festoon-rx MGTR bench: IF-chain IIP3 of the I path with auxiliary gates on, then held off
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam test_tones = 1
alterparam path = 1
foreach aux 1 0
  alterparam aux_en = $aux
  foreach level 40 30
    alterparam ptest = -$level
    reset
    tran 2p 24n 0 2p
    set name = aux{$aux}_{$level}.txt
    wrdata $name v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
  end
end
.endc
.end
