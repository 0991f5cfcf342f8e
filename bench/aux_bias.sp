festoon-rx auxiliary bias: auxiliary currents, bias lines and auxiliary shares in test mode
.include $ROOT/bench/lib/harness.spice
.include $ROOT/build/rx_ctrl_logic.spice
.options method=gear reltol=1e-4 klu
.param rf_on=0 lo_on=0 test_en=1

.control
set num_threads=1

* auxiliaries on, I path P devices (IF2's third also N and Q) in uA
* Probes of core devices need --schematic.
op
let if1_a1_ua = 1e6 * (@n.xdut.xana.xcore.xif1i.xma1p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif1i.xma1p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif1i.xma1p3.nsg13_lv_nmos[ids])
echo "if1_a1_ua = $&if1_a1_ua"
let if1_a2_ua = 1e6 * (@n.xdut.xana.xcore.xif1i.xma2p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif1i.xma2p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif1i.xma2p3.nsg13_lv_nmos[ids])
echo "if1_a2_ua = $&if1_a2_ua"
let if1_a3_ua = 1e6 * (@n.xdut.xana.xcore.xif1i.xma3p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif1i.xma3p2.nsg13_lv_nmos[ids])
echo "if1_a3_ua = $&if1_a3_ua"
let if2_a1_ua = 1e6 * (@n.xdut.xana.xcore.xif2i.xma1p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma1p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma1p3.nsg13_lv_nmos[ids])
echo "if2_a1_ua = $&if2_a1_ua"
let if2_a2_ua = 1e6 * (@n.xdut.xana.xcore.xif2i.xma2p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma2p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma2p3.nsg13_lv_nmos[ids])
echo "if2_a2_ua = $&if2_a2_ua"
let if2_a3_ua = 1e6 * (@n.xdut.xana.xcore.xif2i.xma3p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma3p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma3p3.nsg13_lv_nmos[ids])
echo "if2_a3_ua = $&if2_a3_ua"
let if2_a3n_ua = 1e6 * (@n.xdut.xana.xcore.xif2i.xma3n1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma3n2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2i.xma3n3.nsg13_lv_nmos[ids])
echo "if2_a3n_ua = $&if2_a3n_ua"
let if2q_a3_ua = 1e6 * (@n.xdut.xana.xcore.xif2q.xma3p1.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2q.xma3p2.nsg13_lv_nmos[ids] + @n.xdut.xana.xcore.xif2q.xma3p3.nsg13_lv_nmos[ids])
echo "if2q_a3_ua = $&if2q_a3_ua"

* bias lines
let vba1 = v(xdut.xana.vba1)
let vba2 = v(xdut.xana.vba2)
let vba3 = v(xdut.xana.vba3)
let vb2a1 = v(xdut.xana.vb2a1)
let vb2a2 = v(xdut.xana.vb2a2)
let vb2a3 = v(xdut.xana.vb2a3)
let vbm = v(xdut.xana.vbm)
let vbm2 = v(xdut.xana.vbm2)
let vbc = v(xdut.xana.vbc)
echo "vba1 = $&vba1"
echo "vba2 = $&vba2"
echo "vba3 = $&vba3"
echo "vb2a1 = $&vb2a1"
echo "vb2a2 = $&vb2a2"
echo "vb2a3 = $&vb2a3"
echo "vbm = $&vbm"
echo "vbm2 = $&vbm2"
echo "vbc = $&vbc"

* auxiliary share of each I-path stage's current in percent, from the coils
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
echo "share_if1_pct = $&share1"
echo "share_if2_pct = $&share2"
.endc
.end
