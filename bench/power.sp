festoon-rx power bench: normal mode, LO on, no RF
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl.spice
.options method=gear reltol=1e-3 klu

.control
set num_threads=1
alterparam rf_on = 0
reset
save v(vdd) i(VDD) i(VMIREF)
* 2 ps is enough for the mean current, which moves by 0.01 % or less against 1 ps
tran 2p 5n 0 2p
meas tran supply avg v(vdd) from=4n to=5n
meas tran idd avg i(VDD) from=4n to=5n
meas tran iref avg i(VMIREF) from=4n to=5n

* VDD's current is negative, as it flows out of the source
let power = 1e3 * supply * (iref - idd)
let supply_ma = -1e3 * idd
if power <= 0
  echo "error: power of the IP is not positive"
  quit 1
end
echo "power_mw = $&power"
echo "supply_ma = $&supply_ma"
rusage all
.endc
.end
