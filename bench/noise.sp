festoon-rx noise bench: DSB noise figure, an estimate from .noise
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice

* coupler alone into 50 ohm ports, for its excess loss
VCPL cpl_emf 0 dc 0 ac 1
RCPLS cpl_emf cpl_in 50
XCPLX cpl_in cpl_thru cpl_cpl 0 rx_coupler
RCPLT cpl_thru 0 50
RCPLC cpl_cpl 0 50

.control
set num_threads=1

* coupler loss at 27 GHz beyond the 3 dB split
ac lin 1 27e9 27e9
let delivered = (mag(v(cpl_thru))^2 + mag(v(cpl_cpl))^2) / 50
let available = 1 / (4 * 50)
let coupler_db = 10 * log10(available / delivered)
echo "coupler_loss_db = $&coupler_db"

* IF chain in test mode, I path, LO at zero; the tester's resistors stand for the source
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam path = 1
reset
noise v(if_p, if_n) VT1P lin 1 2e9 2e9
setplot noise1
let total = onoise_spectrum^2
setplot const

* same again with the source resistors silent
alter RTP noisy = 0
alter RTN noisy = 0
noise v(if_p, if_n) VT1P lin 1 2e9 2e9
setplot noise2
let quiet = onoise_spectrum^2
let source = noise1.total - quiet
if source <= 0
  echo "error: no output noise from the source resistors"
  quit 1
end
let if_nf_db = 10 * log10(noise1.total / source)
echo "if_nf_db = $&if_nf_db"

* a 50 % duty switching mixer folds the source noise at odd LO harmonics, pi^2/8
let folding_db = 10 * log10(pi^2 / 8)
let nf_dsb_db = if_nf_db + folding_db + ac1.coupler_db
echo "nf_dsb_db = $&nf_dsb_db"
rusage all
.endc
.end
