* Regulator under the oscillator and CML load

.include ../circuits/bias.spice
.include ../circuits/ldo.spice
.include ../circuits/coil.spice
.include ../circuits/vco_core.spice
.include ../circuits/bank.spice
.include ../circuits/cml_buffer.spice
.include ../circuits/cml_div2.spice
.include ../circuits/cml2cmos.spice
.include ../circuits/tspc_div2.spice
.include ../circuits/sspd.spice
.include ../circuits/gm_pump.spice
.include ../circuits/loop_filter.spice

* supplies, ripple on vdd33 only
v33 vdd33 0 dc {vdd33} ac 1
vcore vdd 0 {vdd}

* sequencer levels in the search state, through 50 Ohm
vhigh high 0 {vdd}
vlow low 0 0
ren high bias_en 50
rfs low filt_short 50
rsp high sspd_en 50
rpr high preset 50
rb0 low b0 50
rb1 low b1 50
rb2 low b2 50
rb3 high b3 50
rt0 low trim0 50
rt1 low trim1 50
rt2 high trim2 50

* reference input, 250 MHz with 30 ps edges through 50 Ohm
vref refsrc 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rref refsrc ref 50

* supply blocks
xbias vdd33 vdd 0 bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd 0 en33 vbg ib_ldo rf_out rf_good ldo
vsense rf_out vdd_rf 0

* oscillator, bank and buffer
xcoil tank_p tank_n vdd_rf 0 coil
xvco tank_p tank_n vdd_rf 0 ib_vco vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf 0 bank
xbuf tank_p tank_n d4g_p d4g_n clk_p clk_n 0 vdd vdd_rf 0 ib_buf cml_buffer
xcp clk_p 0 cap_cmim w=10u l=9.9u
xcn clk_n 0 cap_cmim w=10u l=9.9u

* detector, pump and filter
xsspd tank_p tank_n ref hold_p hold_n pulse pulse_b sspd_en vdd vdd_rf 0 ib_sspd sspd
xpump hold_n hold_p pulse pulse_b vctrl trim0 trim1 trim2 vdd 0 ib_pump gm_pump
xfilt vctrl vmid preset vdd 0 loop_filter

* divider front end
xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf 0 ib_div1 cml_div2 itail=3m
xdiv2 d4g_p d4g_n d2g_p d2g_n vdd_rf 0 ib_div2 cml_div2 itail=2m
xdiv3 d2g_p d2g_n d1g_p d1g_n vdd_rf 0 ib_div3 cml_div2 itail=1.5m
xc2c d1g_p d1g_n d1g vdd 0 ib_c2c cml2cmos
xdiv4 d1g d500m d500m_b vdd 0 tspc_div2

* remaining bias outputs into their consumers' diodes
xnf ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u m=5
xnw ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u m=5

.control
set num_threads=1

* operating point
op
let vout = v(vdd_rf)
let iload = 1000*i(vsense)
let i33 = -1000*i(v33)
echo "vout_v = $&vout"
echo "iload_ma = $&iload"
echo "vdd33_ma = $&i33"
echo "vbg_v = $&v(vbg)"
echo "vmid_v = $&v(vmid)"

* ripple rejection at 1 MHz
ac lin 1 1meg 1meg
let psrr_db = -db(v(vdd_rf)/v(vdd33))
print psrr_db
.endc
.end
