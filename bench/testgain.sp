festoon-rx test gain bench: in-circuit IF gain against test-mode gain
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-3 klu

* AC probes of the IF nodes' capacitance, off except in their own run
IINJI xdut.xana.iin xdut.xana.iip dc 0 ac 0
IINJQ xdut.xana.qin xdut.xana.qip dc 0 ac 0

.control
set num_threads=1
save v(rf_emf) v(rf_in) v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin)

* normal mode, desired then image tone at 27 GHz
foreach im 0 1
  alterparam image = $im
  reset
  tran 1p 5n 0 1p
  set name = normal_{$im}.txt
  wrdata $name v(if_p) v(if_n) v(xdut.xana.iip) v(xdut.xana.iin) v(xdut.xana.qip) v(xdut.xana.qin)
end

* test mode with the LO source at zero, I path then Q path, 2 GHz tone
alterparam image = 0
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam ftest1 = 2e9
save v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
foreach path 1 2
  alterparam path = $path
  reset
  tran 5p 5n 0 5p
  set name = test_{$path}.txt
  wrdata $name v(if_p) v(if_n) v(test_p_emf) v(test_n_emf)
end

* IF node capacitance a side at 2 GHz from the admittance, test mode with the
* path's switch closed. The budget is 0.5 pF a node.
foreach path 1 2
  alterparam path = $path
  reset
  alter @VT1P[acmag] = 0
  alter @VT1N[acmag] = 0
  if $path eq 1
    alter @IINJI[acmag] = 1
    alter @IINJQ[acmag] = 0
  else
    alter @IINJI[acmag] = 0
    alter @IINJQ[acmag] = 1
  end
  ac lin 1 2e9 2e9
  if $path eq 1
    let vnode = v(xdut.xana.iip) - v(xdut.xana.iin)
  else
    let vnode = v(xdut.xana.qip) - v(xdut.xana.qin)
  end
  let cnode = 1e15 * imag(2 / vnode) / (2 * pi * 2e9)
  if cnode <= 0
    echo "error: IF node admittance of path $path is not capacitive"
    quit 1
  end
  echo "cnode_{$path}_ff = $&cnode"
end
rusage all
.endc
.end
