* Oscillator design bench
.include ../circuits/coil.spice
.include ../circuits/vco_core.spice
.include ../circuits/bank.spice
.include ../circuits/cml_buffer.spice
.include ../circuits/cml_div2.spice
.include ../circuits/sspd.spice

* supplies and bias
* vdd_rf is held at the regulator's 1.2 V, since it does not follow vdd.
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vrf vrf_src 0 dc 1.2
rrf vrf_src vdd_rf 0.5
xcrf vdd_rf vss cap_cmim w=70u l=70u
iib vdd ib dc 50u
iibb vdd ib_buf dc 50u
iibd vdd ib_div dc 50u
iibs vdd ib_sspd dc 50u

* oscillator, coil current sensed at the centre tap
vct vdd_rf ct dc 0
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
xbuf tank_p tank_n clk_p clk_n vdd_rf vss ib_buf cml_buffer
xcl1 clk_p vss cap_cmim w=10u l=10u
xcl2 clk_n vss cap_cmim w=10u l=10u
xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf vss ib_div cml_div2 itail=3m
xwd1 d4g_p vss cparasitic c=20f
xwd2 d4g_n vss cparasitic c=20f
rref ref vss 50
xsspd tank_p tank_n ref hold_p hold_n pulse pulse_b vdd vdd vdd_rf vss ib_sspd sspd
xwh1 hold_p vss cparasitic c=10f
xwh2 hold_n vss cparasitic c=10f

* start kick
istart tank_n tank_p pulse(0 2m 0 20p 20p 40p 1)

.control
set num_threads=1
tran 2.5p 20n 0 2.5p
let vd = v(tank_p) - v(tank_n)
let vbc_p = v(xvco.base_p) - v(tank_p)
let vbc_n = v(xvco.base_n) - v(tank_n)
meas tran t_first when vd=0 rise=1 td=18n
meas tran t_last when vd=0 rise=15 td=18n
meas tran coil_current avg i(vct) from=18n to=20n
meas tran tail_v avg v(xvco.tail) from=18n to=20n
meas tran tail_min min v(xvco.tail) from=18n to=20n
meas tran vd_max max vd from=18n to=20n
meas tran vd_min min vd from=18n to=20n
meas tran vbc_p_max max vbc_p from=18n to=20n
meas tran vbc_n_max max vbc_n from=18n to=20n
let frequency_ghz = 14 / (t_last - t_first) / 1e9
let tail_current_ma = coil_current * 1000
let amplitude_v = (vd_max - vd_min) / 2
let vbc_forward_v = (vbc_p_max + vbc_n_max + abs(vbc_p_max - vbc_n_max)) / 2
echo "tail_ma = $&tail_current_ma"
echo "amplitude_v = $&amplitude_v"
echo "frequency_ghz = $&frequency_ghz"
echo "vbc_forward_v = $&vbc_forward_v"
.endc
.end
