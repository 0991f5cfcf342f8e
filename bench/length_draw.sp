festoon-rx length draw: current and gate voltage moved by 2 nm of channel length
.param dl=0

* L 0.13 um auxiliary, 5 fingers at VBA1, drain at IF1's and at IF2's
VG g 0 0.50
VDL dlow 0 0.3
VDH dhigh 0 {vdd}
XLOW dlow g 0 0 sg13_lv_nmos w=5u l={0.13u+dl} ng=5
XHIGH dhigh g 0 0 sg13_lv_nmos w=5u l={0.13u+dl} ng=5

* diodes of the loops' mirrors at 25 uA
VDD vdd 0 {vdd}
XN2 dn2 dn2 0 0 sg13_lv_nmos w=16u l={2u+dl} ng=8
IN2 0 dn2 25u
XP1 dp1 dp1 vdd vdd sg13_lv_pmos w=16u l={1u+dl} ng=8
IP1 dp1 0 25u
XP05 dp05 dp05 vdd vdd sg13_lv_pmos w=8u l={0.5u+dl} ng=8
IP05 dp05 0 25u

.control
set num_threads=1
op
let ilow = @n.xlow.nsg13_lv_nmos[ids]
let ihigh = @n.xhigh.nsg13_lv_nmos[ids]
let vn2 = v(dn2)
let vp1 = v(dp1)
let vp05 = v(dp05)
set ilow = "$&ilow"
set ihigh = "$&ihigh"
set vn2 = "$&vn2"
set vp1 = "$&vp1"
set vp05 = "$&vp05"

alterparam dl=2n
reset
op
let low = 100 * (@n.xlow.nsg13_lv_nmos[ids] / $ilow - 1)
let high = 100 * (@n.xhigh.nsg13_lv_nmos[ids] / $ihigh - 1)
let n2 = 1000 * (v(dn2) - $vn2)
let p1 = 1000 * (v(dp1) - $vp1)
let p05 = 1000 * (v(dp05) - $vp05)
echo "aux_low_drain_pct = $&low"
echo "aux_high_drain_pct = $&high"
echo "nmos_l2_mv = $&n2"
echo "pmos_l1_mv = $&p1"
echo "pmos_l05_mv = $&p05"
.endc
.end
