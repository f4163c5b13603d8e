* babblefreeclock analog top level
* The sequencer is digital and sits outside this subcircuit. Its outputs are the
* ports bias_en to trim2 and out_div2, and its inputs are rf_good to drift_hi, clk_reg and cnt_clk.

.subckt pll vdd33 vdd vss vdd_rf ref_in clk_out_p clk_out_n clk_reg cnt_clk
+ bias_en filt_short b0 b1 b2 b3 fll_en fll_clr sspd_en preset trim0 trim1 trim2 out_div2
+ rf_good fll_busy drift_lo drift_hi

* supply and references
xbias vdd33 vdd vss bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd vss en33 vbg ib_ldo vdd_rf rf_good ldo

* oscillator
xcoil tank_p tank_n vdd_rf vss coil
xvco tank_p tank_n vdd_rf vss ib_vco vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss bank

* output buffer: the tank at 8.0 GHz, or the first divider stage's 4.0 GHz with out_div2 high
xbuf tank_p tank_n d4g_p d4g_n clk_out_p clk_out_n out_div2 vdd vdd_rf vss ib_buf cml_buffer

* sampling detector, pump and filter
* The pump takes hold_n on its positive input, so a late oscillator raises vctrl.
xsspd tank_p tank_n ref_in hold_p hold_n pulse pulse_b sspd_en vdd vdd_rf vss ib_sspd sspd
xpump hold_n hold_p pulse pulse_b vctrl trim0 trim1 trim2 vdd vss ib_pump gm_pump
xfilt vctrl vmid preset vdd vss loop_filter

* divide by 32
xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf vss ib_div1 cml_div2 itail=3m
xdiv2 d4g_p d4g_n d2g_p d2g_n vdd_rf vss ib_div2 cml_div2 itail=2m
xdiv3 d2g_p d2g_n d1g_p d1g_n vdd_rf vss ib_div3 cml_div2 itail=1.5m
xc2c d1g_p d1g_n d1g vdd vss ib_c2c cml2cmos
xdiv4 d1g d500m d500m_b vdd vss tspc_div2
xdiv5 d500m div div_b vdd vss tspc_div2

* count clock and register clock
xcnt1 div cnt125 cnt125_b vdd vss tspc_div2
xcnt2 cnt125 cnt_clk cnt_clk_b vdd vss tspc_div2
xreg1 ref_in reg125 reg125_b vdd vss tspc_div2
xreg2 reg125 clk_reg clk_reg_b vdd vss tspc_div2

* frequency-locked helper
xpfd ref_in div up dn vdd vss pfd
xfll up dn fll_en fll_clr vctrl fll_busy vdd vss ib_fll fll_pump

* drift window
xwin vctrl vlo vhi drift_lo drift_hi vdd vss ib_win window_comp

* wiring between blocks
* The tank runs about 150 um to the divider, buffer and sampler, and the
* reference about 200 um to the sampler, helper and register divider.
xw_tank_p tank_p vss cparasitic c=12f
xw_tank_n tank_n vss cparasitic c=12f
xw_ref ref_in vss cparasitic c=15f
xw_vctrl vctrl vss cparasitic c=10f
xw_div div vss cparasitic c=6f
.ends pll
