* Oscillator design bench
.include ../circuits/coil.spice
.include ../circuits/vco_core.spice
.include ../circuits/bank.spice
.include ../circuits/cml_buffer.spice
.include ../circuits/cml_div2.spice
.include ../circuits/sspd.spice
.include ../circuits/ldo.spice
.include ../circuits/bias.spice

* supplies, regulator and bias
* The reference filter is shorted, since a 20 ns run starts from the operating point.
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vdd33 vdd33 0 dc {vdd33}
ven ven 0 dc {vdd}
ren ven bias_en 1k
rsh ven filt_short 1k
xbias vdd33 vdd vss bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd vss en33 vbg ib_ldo vdd_rf rf_good ldo
xwrg rf_good vss cparasitic c=5f

* sinks for the currents this bench does not use
xsink1 ib_pump ib_pump vss vss sg13_lv_nmos w=2u l=0.5u
xsink2 ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=0.5u
xsink3 ib_div2 ib_div2 vss vss sg13_lv_nmos w=2u l=0.5u
xsink4 ib_div3 ib_div3 vss vss sg13_lv_nmos w=2u l=0.5u
xsink5 ib_c2c ib_c2c vss vss sg13_lv_nmos w=2u l=0.5u
xsink6 ib_win ib_win vss vss sg13_lv_nmos w=2u l=0.5u

* oscillator, coil current and mirror input sensed
vct vdd_rf ct dc 0
vib ib_vco ib dc 0
xcoil tank_p tank_n ct vss coil
xvco tank_p tank_n vdd_rf vss ib vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss bank
xw1 tank_p vss cparasitic c=12f
xw2 tank_n vss cparasitic c=12f

* band 8, vctrl 0.6 V
vctl vctl_src 0 dc 0.6
rctl vctl_src vctrl 10k
xcctl vctrl vss cap_cmim w=31u l=31u
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3_src 0 dc {vdd}
rb3 b3_src b3 1k

* loads: buffer into 150 fF a side, first divider, sampler with its reference low
xbuf tank_p tank_n d4g_p d4g_n clk_p clk_n vss vdd vdd_rf vss ib_buf cml_buffer
xcl1 clk_p vss cap_cmim w=10u l=10u
xcl2 clk_n vss cap_cmim w=10u l=10u
xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf vss ib_div1 cml_div2 itail=3m
xwd1 d4g_p vss cparasitic c=20f
xwd2 d4g_n vss cparasitic c=20f
rref ref vss 50
xsspd tank_p tank_n ref hold_p hold_n pulse pulse_b vdd vdd vdd_rf vss ib_sspd sspd
xwh1 hold_p vss cparasitic c=10f
xwh2 hold_n vss cparasitic c=10f

* one finger of the tail, swept in drain at the tail's gate voltage
* Its size and the ratio below must stay those of xmt in vco_core, and
* tests/test_vco_bench.py checks both against vco_core.
vrg rep_gate 0 dc 0.5
vrd rep_drain 0 dc 0.3
xrep rep_drain rep_gate vss vss sg13_lv_nmos w=20u l=1u ng=4

* start kick
istart tank_n tank_p pulse(0 2m 0 20p 20p 40p 1)

.control
set num_threads=1
tran 2.5p 20n 0 2.5p
let vd = v(tank_p) - v(tank_n)
let vbc_p = v(xvco.base_p) - v(tank_p)
let vbc_n = v(xvco.base_n) - v(tank_n)
let vcb_p = v(tank_p) - v(xvco.base_p)
let vcb_n = v(tank_n) - v(xvco.base_n)
meas tran t_first when vd=0 rise=1 td=18n
meas tran t_last when vd=0 rise=15 td=18n
meas tran coil_current avg i(vct) from=18n to=20n
meas tran mirror_current avg i(vib) from=18n to=20n
meas tran gate_v avg v(xvco.tail_gate) from=18n to=20n
meas tran diode_v avg v(ib) from=18n to=20n
meas tran rail_v avg v(vdd_rf) from=18n to=20n
meas tran tail_v avg v(xvco.tail) from=18n to=20n
meas tran tail_min min v(xvco.tail) from=18n to=20n
meas tran vd_max max vd from=18n to=20n
meas tran vd_min min vd from=18n to=20n
meas tran vbc_p_max max vbc_p from=18n to=20n
meas tran vbc_n_max max vbc_n from=18n to=20n
meas tran vcb_p_max max vcb_p from=18n to=20n
meas tran vcb_n_max max vcb_n from=18n to=20n
let tail_ratio = 64
let frequency_ghz = 14 / (t_last - t_first) / 1e9
let tail_current_ma = coil_current * 1000
let design_current_ma = tail_ratio * mirror_current * 1000
let tail_share = coil_current / (tail_ratio * mirror_current)
let amplitude_v = (vd_max - vd_min) / 2
let vbc_forward_v = (vbc_p_max + vbc_n_max + abs(vbc_p_max - vbc_n_max)) / 2
let vcb_reverse_v = (vcb_p_max + vcb_n_max + abs(vcb_p_max - vcb_n_max)) / 2

* Sweep the replica's drain at the tail's gate voltage for benches/tail_knee.py
* Reset first, because a sweep that starts from the transient's last, oscillating
* state finds no operating point at fast.
set gate = "$&gate_v"
reset
alter vrg dc = $gate
dc vrd 0 0.8 1m
let rep_current = -i(vrd)
wrdata replica.txt rep_current

echo "tail_ma = $&tran1.tail_current_ma"
echo "design_ma = $&tran1.design_current_ma"
echo "tail_share = $&tran1.tail_share"
echo "rail_v = $&tran1.rail_v"
echo "amplitude_v = $&tran1.amplitude_v"
echo "frequency_ghz = $&tran1.frequency_ghz"
echo "vbc_forward_v = $&tran1.vbc_forward_v"
echo "vcb_reverse_v = $&tran1.vcb_reverse_v"
.endc
.end
