festoon-rx RF bench: conversion gain, image rejection and S11 from 24 to 30 GHz
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-3 klu

.control
set num_threads=1
save v(rf_emf) v(rf_in) v(if_p) v(if_n)
foreach fd 24 27 30
  foreach im 0 1
    alterparam fdes_ghz = $fd
    alterparam image = $im
    reset
    tran 1p 4n 0 1p
    set name = rf_{$fd}_{$im}.txt
    wrdata $name v(rf_emf) v(rf_in) v(if_p) v(if_n)
  end
end
rusage all
.endc
.end
